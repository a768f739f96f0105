<!-- written by tools/datasheet.py (make datasheet); do not edit by hand -->

# Kaudro datasheet

Kaudro is a low-dropout regulator for the RF and baseband rails of a radio SoC, built on IHP SG13G2's
3.3 V devices. It takes its reference and its output capacitor from outside the IP.

Its loop has four stages and one Miller capacitor. The third stage, which drives the pass device's
gate, is biased dynamically: as the load rises, a PMOS that shares the pass device's gate-source
voltage switches a resistor into the driver's load, so the gate pole climbs with the output pole at heavy load while the driver
idles on a few microamps at no load. A soft start brings the output up in regulation, and stage 1's
slew rate bounds the input current that charges the output capacitor.

A power-good flag tells the SoC's power manager that the output is in regulation. A comparator in
the VIN domain, on two taps of the feedback divider, raises pgok when VOUT passes 1.105 V and drops
it when VOUT falls below 1.080 V (typical thresholds; the limits are 1.092 to 1.116 V and 1.068 to
1.092 V), and forces it low while VIN is below about 1.45 V once dvdd is up. While dvdd itself ramps
up, pgok follows it for part of the ramp, even with VIN absent. pgok comes out in the SoC's always-on
logic supply dvdd. A small synchronous block (rtl/pgood.sv, clocked at 1 MHz) raises pg on the 16th
consecutive good sample of pgok, and clears it at once, without a clock, when pgok or rst_n falls.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | input, 1.6 to 3.6 V |
| vout | output | 1.2 V, 0 to 30 mA, with 0.3 to 2.7 uF outside |
| vref | input | 0.4 V reference, from outside |
| gnd | supply | ground and substrate |
| dvdd | supply | the SoC's always-on 1.2 V logic supply, for the flag's level shift and logic |
| pgok | output | the flag before its logic: high while VOUT is good (dvdd domain), valid once dvdd is up |
| clk | input | the logic's 1 MHz always-on clock (rtl/pgood.sv) |
| rst_n | input | the logic's reset, low active |
| pg | output | power good, after the deglitch (rtl/pgood.sv) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.6 | | 3.6 | V |
| Output voltage VOUT | | 1.2 | | V |
| Load current | 0 | | 30 | mA |
| Temperature | -40 | | 125 | C |
| Reference VREF, from outside | | 0.4 | | V |
| Output capacitor, outside | 0.3 | | 2.7 | uF |
| Its ESR | 0 | | 10 | mOhm |
| Logic supply dvdd | 1.08 | 1.2 | 1.32 | V |
| Logic clock clk | | 1 | | MHz |

The design is signed off at these corners, each over the whole range of load, output capacitor and ESR that its rows ask for:

| Corner | Process | VIN (V) | dvdd (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 |
| ss_cold | ss | 1.6 | 1.08 | -40 |
| ss_hot | ss | 1.6 | 1.08 | 125 |
| ff_hot | ff | 3.6 | 1.32 | 125 |

## Results

These are the results of sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, in which signoff simulated the driver and pass from their extractions and bias, divider and pgcomp from their schematics. The table is signoff's own (spec/table.md), copied as it was written, with the status and the view of every row as signoff gives them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator powers up from its supply and holds 1.2 V within 2% at 30 mA, 1 uF | at least 1.176, at most 1.224 | 1.1999 | V | tt | 1.1999 | 1.1999 | met on the schematic |
| the whole regulator powers up from its supply and holds 1.2 V within 2% at 30 mA, 1 uF | at least 1.176, at most 1.224 | 1.1992 | V | ff_hot | 1.1992 | 1.1999 | met on the schematic |
| supply rejection at 20 kHz, 30 mA, 1 uF, over the whole input range; on the extracted driver once it is drawn | at least 45 | 48.599 | dB | ss_hot vdd=1.6 | 48.599 | 62.895 | met on the schematic |
| output noise density at 10 kHz, 30 mA, noiseless reference, from .noise on the transistors | at most 300 | 239.94 | nV/rtHz | ff_hot | 173.2 | 239.94 | met on the schematic |
| phase margin of every loop (the outer loop at the feedback node and the Miller loop at its capacitor), over load, output capacitor and ESR; on the extracted driver once it is drawn | at least 45 | 49.474 | deg | ff_hot cout=2.7u esr=0 iload=0 | 49.474 | 89.778 | met on the schematic |
| lowest output over input 1.6 to 3.6 V and load 0 to 30 mA, untrimmed | at least 1.176 | 1.189 | V | ss_hot sample 23 | 1.189 | 1.2067 | met on the schematic |
| highest output over input 1.6 to 3.6 V and load 0 to 30 mA, untrimmed | at most 1.224 | 1.2071 | V | tt sample 9 | 1.19 | 1.2071 | met on the schematic |
| input-output difference at 30 mA where the output has fallen 2% below its value with 1 V of headroom | at most 300 | 165.05 | mV | ss_cold | 67.189 | 165.05 | met on the schematic |
| input current less load current with no load (the divider's current alone), from a settled transient | at most 80 | 77.745 | uA | tt vdd=3.6 | 77.745 | 77.745 | met on the schematic |
| time from the start of a 10 us supply ramp until the output stays within 2% of 1.2 V | at most 100 | 98.47 | us | ss_hot cout=0.3u iload=30m vdd=1.6 | 62.12 | 98.47 | met on the schematic |
| highest output during and after a 10 us supply ramp | at most 1.32 | 1.2006 | V | ss_cold cout=2.7u iload=0 vdd=1.6 | 1.1992 | 1.2006 | met on the schematic |
| the self-biased current reference starts: its current 20 us after a supply ramp ends, over its current in an operating point forced into the started state at the same corner | at least 0.9, at most 1.1 | 0.99987 |  | ss_cold tramp=10u | 0.99987 | 1 | met on the schematic |
| the Verilog-A model's 20 kHz PSRR against the transistors' at the same corner, with parameters from that corner's block benches | at most 3 | 0.3645 | dB | ss_cold | 0.1112 | 0.3645 | met on the schematic |
| supply rejection at 1 MHz, 30 mA, 1 uF; on the extracted driver once it is drawn | at least 30 | 32.167 | dB | ss_hot vdd=1.6 | 32.167 | 40.407 | met on the schematic (stretch) |
| largest output excursion for a 0 to 30 mA load step with 1 us edges, 1 uF | at most 40 | 32.658 | mV | ss_cold | 22.361 | 32.658 | met on the schematic (stretch) |
| failed checks of the power-good logic's self-checking bench around a model of the analog half | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown (X or Z) values at the power-good logic's outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed power-good logic at the slow and fast corners, with a 5% derate | at least 0 | 15.028 | ns | tt | 15.028 | 15.028 | met |
| worst hold slack of the routed power-good logic at the slow and fast corners, with a 5% derate | at least 0 | 0.1426 | ns | tt | 0.1426 | 0.1426 | met |
| violations left after the stock flow's detailed routing of the power-good logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| settling within 2% of 1.2 V within 100 us of the end of a 1 ms supply ramp | at most 1100 | 885.02 | us | ss_cold iload=30m tramp=1m vdd=1.6 | 351.28 | 885.02 | met on the schematic |
| highest output during and after a 1 ms supply ramp | at most 1.32 | 1.2651 | V | ff_hot iload=30m tramp=1m vdd=1.6 | 1.1994 | 1.2651 | met on the schematic |
| peak input current through a 10 us supply ramp and the soft start | at most 150 | 137.47 | mA | ff_hot cout=2.7u iload=30m vdd=3.6 | 10.572 | 137.47 | met on the schematic |
| settling after a second 10 us supply ramp that follows 1 ms at 0 V, from that ramp's start | at most 100 | 95.426 | us | ss_hot iload=30m vdd=3.6 | 60.868 | 95.426 | met on the schematic |
| highest output after the second 10 us supply ramp of a quick power cycle | at most 1.32 | 1.2001 | V | tt iload=0 vdd=3.6 | 1.1992 | 1.2001 | met on the schematic |
| lowest output through VIN steps 1.6 -> 3.6 -> 1.6 V with 1 us edges and their recovery | at least 1.14 | 1.1789 | V | ff_hot cout=0.3u iload=30m | 1.1789 | 1.1951 | met on the schematic |
| highest output through VIN steps 1.6 -> 3.6 -> 1.6 V with 1 us edges and their recovery | at most 1.26 | 1.2156 | V | ss_hot cout=0.3u iload=30m | 1.2016 | 1.2156 | met on the schematic |
| droop of a 0 -> 30 mA step 200 us after a 30 -> 0 mA release (1 us edges) | at most 60 | 35.345 | mV | ss_cold cout=0.3u | 20.416 | 35.345 | met on the schematic |
| highest output when VIN returns from 1.22 V (deep dropout at 30 mA) to 1.8 V in 1 us | at most 1.32 | 1.344 | V | ff_hot | 1.1999 | 1.344 | missed on the schematic |
| stage 2's gain gm3 / gm(MN4) at 30 mA over the mismatch run: MN3 must keep enough of the fixed source | at least 2 | 2.2971 |  | ss_cold sample 23 | 2.2971 | 6.0507 | met on the schematic |
| phase margin of both loops at no load, 2.7 uF over the mismatch run (stage 3's mirror ratio spreads) | at least 45 | 47.59 | deg | ff_hot cout=2.7u esr=0 iload=0 sample 23 | 47.59 | 86.133 | met on the schematic |
| phase margin of both loops at 30 mA, 0.3 uF over the mismatch run | at least 45 | 54.2 | deg | ss_hot cout=0.3u esr=0 iload=30m sample 29 | 54.2 | 89.553 | met on the schematic |
| largest \|VGS\| of any device during start-up (rated 3.3 V) | at most 3.3 | 2.5418 | V | ss_cold vdd=3.6 | 2.3953 | 2.5418 | met on the schematic |
| largest \|VDS\| of any device during start-up (kept at 3.6 V, below the 5.3 V breakdown) | at most 3.6 | 3.5999 | V | ss_cold vdd=3.6 | 3.5989 | 3.5999 | met on the schematic |
| largest \|VGS\| of any device over the dropout sweep | at most 3.3 | 2.3926 | V | ff_hot | 2.0008 | 2.3926 | met on the schematic |
| largest \|VDS\| of any device over the dropout sweep | at most 3.6 | 3.5959 | V | ff_hot | 2.1961 | 3.5959 | met on the schematic |
| largest \|VGS\| of any device through the load step and its release | at most 3.3 | 2.546 | V | ss_cold vdd=3.6 | 2.4052 | 2.546 | met on the schematic |
| largest \|VDS\| of any device through the load step and its release | at most 3.6 | 3.5999 | V | ss_cold vdd=3.6 | 3.5989 | 3.5999 | met on the schematic |
| checks made by the power-good logic's bench and reset test | at least 23600 | 23600 |  | tt | 23600 | 23600 | met |
| VOUT at which the power-good flag rises on a slow VOUT ramp (0.1 mV/us) | at least 1.092, at most 1.116 | 1.112 | V | ss_hot sample 10 | 1.1022 | 1.112 | met on the schematic |
| VOUT at which the power-good flag falls on a slow VOUT ramp (0.1 mV/us) | at least 1.068, at most 1.092 | 1.0888 | V | ff_hot sample 10 | 1.0749 | 1.0888 | met on the schematic |
| rising less falling threshold of the power-good flag | at least 12 | 21.809 | mV | ff_hot sample 11 | 21.809 | 31.187 | met on the schematic |
| time from the start of a 1 us VIN fall to 1.3 V until the power-good flag is low, VOUT at 1.2 V | at most 2 | 1.8549 | us | ff_hot sample 12 | 0.7104 | 1.8549 | met on the schematic |
| time from the start of a 1 us VIN fall to 1.0 V until the power-good flag is low, VOUT at 1.2 V | at most 2 | 1.0974 | us | ff_hot sample 4 | 0.4985 | 1.0974 | met on the schematic |
| pgok high (1) at any time after VIN returns from 1.0 V or from 1.3 V with VOUT at 1.09 V, between the thresholds | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| the power-good comparator's current from VIN with the flag good, VOUT at 1.2 V | at most 1 | 0.79476 | uA | tt | 0.79476 | 0.79476 | met on the schematic |
| time from VOUT's last rise through the top of the rising window (1.116 V) to pg's rise, in start-up | at least 15 | 19.093 | us | ss_cold cout=2.7u iload=30m vdd=3.6 | 19.093 | 20.224 | met on the schematic |
| pg high after a 10 us supply ramp, from the ramp's start | at most 130 | 93.502 | us | ss_hot cout=0.3u iload=30m vdd=1.6 | 69.502 | 93.502 | met on the schematic |
| lowest VOUT while pg is high, through start-up and 400 us after it | at least 1.068 | 1.1692 | V | ss_hot cout=0.3u iload=30m vdd=1.6 | 1.1692 | 1.1944 | met on the schematic |
| pg high (1) at the end of the regulate run, 30 mA, 1 uF | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| time pg stays high once VOUT is below the top of the falling window (1.092 V) in a 1 us sag of VIN to 1.0 V, 30 mA, 1 uF | at most 5 | -0 | us | tt | -0 | -0 | met on the schematic |
| pg high again after VIN returns from 1.0 V to the corner's supply in 1 us, from its return | at most 130 | 49.522 | us | ss_hot | 39.573 | 49.522 | met on the schematic |
| VIN where pg falls as VIN falls from the corner's supply to 0 V in 100 us | at least 1.3 | 1.3863 | V | tt | 1.3863 | 1.4756 | met on the schematic |
| lowest VOUT while pg is high, through the sag, its recovery and the power-down | at least 1.068 | 1.17 | V | ss_hot | 1.17 | 1.1826 | met on the schematic |

The phase margin of both loops at tt, at every load, output capacitor and ESR of the row phase_margin (from the same run's spec/values.csv, which signoff does not print as a table):

phase_margin at tt, each loop (deg):

| cout | esr | iload | outer loop | Miller loop |
|---|---|---|---|---|
| 0.3u | 0 | 0 | 85.66 | 59.57 |
| 0.3u | 0 | 100u | 87.44 | 56.17 |
| 0.3u | 0 | 300u | 87.88 | 59.84 |
| 0.3u | 0 | 1m | 88.13 | 66.72 |
| 0.3u | 0 | 2m | 88.21 | 71 |
| 0.3u | 0 | 3m | 88.25 | 73.38 |
| 0.3u | 0 | 5m | 88.28 | 76.12 |
| 0.3u | 0 | 10m | 88.33 | 79.19 |
| 0.3u | 0 | 20m | 88.74 | 78.14 |
| 0.3u | 0 | 30m | 89.32 | 64.36 |
| 0.3u | 10m | 0 | 85.66 | 59.76 |
| 0.3u | 10m | 100u | 87.44 | 56.49 |
| 0.3u | 10m | 300u | 87.88 | 60.23 |
| 0.3u | 10m | 1m | 88.13 | 67.17 |
| 0.3u | 10m | 2m | 88.21 | 71.49 |
| 0.3u | 10m | 3m | 88.25 | 73.88 |
| 0.3u | 10m | 5m | 88.28 | 76.64 |
| 0.3u | 10m | 10m | 88.33 | 79.73 |
| 0.3u | 10m | 20m | 88.74 | 78.87 |
| 0.3u | 10m | 30m | 89.32 | 65.88 |
| 2.7u | 0 | 0 | 59.96 | 83.77 |
| 2.7u | 0 | 100u | 70.49 | 83.92 |
| 2.7u | 0 | 300u | 73.73 | 84.78 |
| 2.7u | 0 | 1m | 75.66 | 86.11 |
| 2.7u | 0 | 2m | 76.31 | 86.89 |
| 2.7u | 0 | 3m | 76.6 | 87.31 |
| 2.7u | 0 | 5m | 76.9 | 87.77 |
| 2.7u | 0 | 10m | 77.25 | 88.27 |
| 2.7u | 0 | 20m | 80.64 | 88.13 |
| 2.7u | 0 | 30m | 85.65 | 85.88 |
| 2.7u | 10m | 0 | 60 | 84.15 |
| 2.7u | 10m | 100u | 70.51 | 84.45 |
| 2.7u | 10m | 300u | 73.75 | 85.4 |
| 2.7u | 10m | 1m | 75.67 | 86.79 |
| 2.7u | 10m | 2m | 76.32 | 87.6 |
| 2.7u | 10m | 3m | 76.61 | 88.02 |
| 2.7u | 10m | 5m | 76.91 | 88.5 |
| 2.7u | 10m | 10m | 77.26 | 89.01 |
| 2.7u | 10m | 20m | 80.65 | 89.09 |
| 2.7u | 10m | 30m | 85.65 | 87.76 |

## Open items

What is not met yet, or not built yet, as the project's list of open items (signoff/pending) gives it when this datasheet was written:

- kaudro:spec:dropout_exit_peak: 1.344 V at ff_hot with the driver and the pass device extracted (1.3202 V on the schematic) against 1.32 V, after three recorded attempts (design notes, "Dropout exit"): the overshoot comparator trips 19 to 28 mV above VREF at fb and takes 0.2 to 0.4 us to turn the pass device off; a lower trip point would let it take part in regulation
- crossings: at the crossings of the ranges ("Kaudro at the crossings", from make crossings with the driver extracted): startup_inrush 170 mA at ff, bcs, -40 C and 188 mA at ss, bcs, -40 C (limit 150); startup_settle 103.6 us at ff, wcs, 125 C (limit 100); dropout_exit_peak 1.343 and 1.340 V at ff, 125 C (as at ff_hot). Inrush and settling both follow I_tail / Cm, whose spread over these corners is wider than the window between the limits (design notes, "Inrush and settling"); breaking the tie needs a start-up current limit or a loop sped up only during the soft start
- current-limit: the current limit and its window of 65 to 130 mA at every corner and over mismatch, with the start-up run with the limit acting at both crossings (design review, "Review of the later round", L2): the sense device is drawn in the pass cell and idles; the limit circuit is not built, its first cuts failed on phase margin, speed and the soft start's hold (design notes, "The current limit's loop" and "The soft start under the limit")

## Plots

Each caption names the run or the sweep record behind its plot and its view: the model, the schematic, or the blocks extracted from their layouts with the others from schematic.

### Supply rejection

![Supply rejection](datasheet/psrr.png)

PSRR from VIN to VOUT at 30 mA, 1 uF, one panel for each supply and one colour for each corner. Solid: transistors, sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, on the extracted driver, pass with the other blocks from schematic. Dashed: the model, psrr_model.csv (make sweeps at commit 533a115, corner all). The model's other loads and capacitors are left to its sweep record.

### Output noise

![Output noise](datasheet/noise.png)

Output noise density at 30 mA, 1 uF, with a noiseless reference. Dashed: the model, noise_model.csv (make sweeps at commit 533a115, corner all). Points: the transistors at 10 kHz, sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, on the extracted driver, pass with the other blocks from schematic.

### Loop gain

![Loop gain](datasheet/loops.png)

Loop gain T of each loop at its lowest phase margin, by Tian's method (the outer loop broken at the feedback node, the Miller loop at its capacitor), sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, on the extracted driver, pass with the other blocks from schematic.

### Start-up

![Start-up](datasheet/startup.png)

Start-up from a 10 us supply ramp at the slowest point, ss_hot cout=0.3u iload=30m vdd=1.6 (settled after 98.47 us), with the power-good flag below, sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, on the extracted driver, pass with the other blocks from schematic.

### Load step

![Load step](datasheet/loadstep.png)

A 0 to 30 mA load step and its release with 1 us edges, 1 uF, at the point of the largest excursion, ss_cold (32.66 mV), sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, on the extracted driver, pass with the other blocks from schematic.

### Load step on the model

A 0 to 30 mA load step over output capacitor and ESR on the model, loadstep_model.csv (make sweeps at commit 533a115, corner all). None of the 24 points failed in the sweep.

| Corner | Cout (uF) | ESR (mOhm) | Droop (mV) | Overshoot (mV) | Settling (us) | Status |
|---|---|---|---|---|---|---|
| tt | 0.3 | 0 | 26.81 | 0 | 2.532 | ok |
| tt | 0.3 | 10 | 26.77 | 0 | 2.531 | ok |
| tt | 1 | 0 | 25.13 | 0 | 3.256 | ok |
| tt | 1 | 10 | 25.08 | 0 | 3.248 | ok |
| tt | 2.7 | 0 | 22.69 | 0 | 0 | ok |
| tt | 2.7 | 10 | 22.62 | 0 | 0 | ok |
| ss_cold | 0.3 | 0 | 39.55 | 0 | 7.869 | ok |
| ss_cold | 0.3 | 10 | 39.52 | 0 | 7.868 | ok |
| ss_cold | 1 | 0 | 36.47 | 0 | 8.782 | ok |
| ss_cold | 1 | 10 | 36.42 | 0 | 8.78 | ok |
| ss_cold | 2.7 | 0 | 32.13 | 0 | 10.89 | ok |
| ss_cold | 2.7 | 10 | 32.05 | 0 | 10.88 | ok |
| ss_hot | 0.3 | 0 | 29.07 | 0 | 4.506 | ok |
| ss_hot | 0.3 | 10 | 29.01 | 0 | 4.506 | ok |
| ss_hot | 1 | 0 | 27.49 | 0 | 5.237 | ok |
| ss_hot | 1 | 10 | 27.45 | 0 | 5.233 | ok |
| ss_hot | 2.7 | 0 | 25.41 | 0 | 6.798 | ok |
| ss_hot | 2.7 | 10 | 25.35 | 0 | 6.77 | ok |
| ff_hot | 0.3 | 0 | 23.84 | 0 | 0 | ok |
| ff_hot | 0.3 | 10 | 23.8 | 0 | 0 | ok |
| ff_hot | 1 | 0 | 22.44 | 0 | 0 | ok |
| ff_hot | 1 | 10 | 22.4 | 0 | 0 | ok |
| ff_hot | 2.7 | 0 | 20.54 | 0 | 0 | ok |
| ff_hot | 2.7 | 10 | 20.47 | 0 | 0 | ok |

### Dropout

![Dropout](datasheet/dropout.png)

VOUT against VIN at 30 mA as VIN falls from 2.2 to 1.0 V over 2 ms, sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, on the extracted driver, pass with the other blocks from schematic.

### Driver layout

![Driver layout](driver_layout.png)

The drawn driver core (stages 1 to 3 and Cm) from layout/driver.py, pictured by layout/png.py at commit 1b99420, from the drawn layout. Its area is 83,731 um² (signoff's driver.area_um2 in its run of signoff/driver.toml at commit bcaaccc, beside the sign-off run above).

### Pass device layout

![Pass device layout](pass_layout.png)

The pass device with its bond pads (GND, VIN and VOUT from the left) and VOUT's ESD diodes under the VOUT spine, from layout/pass.py, pictured by layout/png.py at commit 8d9aa0e, from the drawn layout. Its area is 90,663 um² (signoff's pass.area_um2 in its run of signoff/pass.toml at commit bcaaccc, beside the sign-off run above). The source and drain straps drop 2.79 mV at 30 mA and 125 C from the pads to the farthest finger, VIN and VOUT together: layout/pass.py's figure from its drawn widths and the kit's sheet resistances, since the extraction holds capacitance only.
