<!-- written by tools/datasheet.py (make datasheet); do not edit by hand -->

# Kaudro datasheet

Kaudro is a low-dropout regulator for the RF and baseband rails of a radio SoC, built on IHP SG13G2's
3.3 V devices. It takes its reference and its output capacitor from outside the IP.

Its loop has four stages and one Miller capacitor. The third stage, which drives the pass device's
gate, is biased dynamically: as the load rises, a PMOS that shares the pass device's gate-source
voltage switches a resistor into the driver's load, so the gate pole climbs with the output pole at heavy load while the driver
idles on a few microamps at no load. A soft start brings the output up in regulation, and stage 1's
slew rate bounds the input current that charges the output capacitor.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | input, 1.6 to 3.6 V |
| vout | output | 1.2 V, 0 to 30 mA, with 0.3 to 2.7 uF outside |
| vref | input | 0.4 V reference, from outside |
| gnd | supply | ground and substrate |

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

The design is signed off at these corners, each over the whole range of load, output capacitor and ESR that its rows ask for:

| Corner | Process | VIN (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 3.3 | 27 |
| ss_cold | ss | 1.6 | -40 |
| ss_hot | ss | 1.6 | 125 |
| ff_hot | ff | 3.6 | 125 |

## Results

These are the results of sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, in which signoff simulated the driver from its extraction and bias, divider and pass from their schematics. The table is signoff's own (spec/table.md), copied as it was written, with the status and the view of every row as signoff gives them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator powers up from its supply and holds 1.2 V within 2% at 30 mA, 1 uF | at least 1.176, at most 1.224 | 1.1999 | V | tt | 1.1999 | 1.1999 | met on the schematic |
| the whole regulator powers up from its supply and holds 1.2 V within 2% at 30 mA, 1 uF | at least 1.176, at most 1.224 | 1.1992 | V | ff_hot | 1.1992 | 1.1999 | met on the schematic |
| supply rejection at 20 kHz, 30 mA, 1 uF, over the whole input range; on the extracted driver once it is drawn | at least 45 | 48.695 | dB | ss_hot vdd=1.6 | 48.695 | 63.017 | met on the schematic |
| output noise density at 10 kHz, 30 mA, noiseless reference, from .noise on the transistors | at most 300 | 239.9 | nV/rtHz | ff_hot | 173.15 | 239.9 | met on the schematic |
| phase margin of every loop (the outer loop at the feedback node and the Miller loop at its capacitor), over load, output capacitor and ESR; on the extracted driver once it is drawn | at least 45 | 49.571 | deg | ff_hot cout=2.7u esr=0 iload=0 | 49.571 | 89.818 | met on the schematic |
| lowest output over input 1.6 to 3.6 V and load 0 to 30 mA, untrimmed | at least 1.176 | 1.1878 | V | ss_hot sample 23 | 1.1878 | 1.206 | met on the schematic |
| highest output over input 1.6 to 3.6 V and load 0 to 30 mA, untrimmed | at most 1.224 | 1.2065 | V | tt sample 9 | 1.1888 | 1.2065 | met on the schematic |
| input-output difference at 30 mA where the output has fallen 2% below its value with 1 V of headroom | at most 300 | 165.04 | mV | ss_cold | 66.536 | 165.04 | met on the schematic |
| input current less load current with no load (the divider's current alone), from a settled transient | at most 80 | 76.956 | uA | tt vdd=3.6 | 76.956 | 76.956 | met on the schematic |
| time from the start of a 10 us supply ramp until the output stays within 2% of 1.2 V | at most 100 | 98.326 | us | ss_hot cout=0.3u iload=30m vdd=1.6 | 62.009 | 98.326 | met on the schematic |
| highest output during and after a 10 us supply ramp | at most 1.32 | 1.2006 | V | ss_cold cout=2.7u iload=0 vdd=1.6 | 1.1992 | 1.2006 | met on the schematic |
| the self-biased current reference starts: its current 20 us after a supply ramp ends, over its current in an operating point forced into the started state at the same corner | at least 0.9, at most 1.1 | 0.99986 |  | ss_cold tramp=10u | 0.99986 | 1 | met on the schematic |
| the Verilog-A model's 20 kHz PSRR against the transistors' at the same corner, with parameters from that corner's block benches | at most 3 | 0.4345 | dB | ss_cold | 0.1427 | 0.4345 | met on the schematic |
| supply rejection at 1 MHz, 30 mA, 1 uF; on the extracted driver once it is drawn | at least 30 | 31.859 | dB | ss_hot vdd=1.6 | 31.859 | 40.387 | met on the schematic (stretch) |
| largest output excursion for a 0 to 30 mA load step with 1 us edges, 1 uF | at most 40 | 32.559 | mV | ss_cold | 22.251 | 32.559 | met on the schematic (stretch) |
| settling within 2% of 1.2 V within 100 us of the end of a 1 ms supply ramp | at most 1100 | 884.62 | us | ss_cold iload=30m tramp=1m vdd=1.6 | 351.27 | 884.62 | met on the schematic |
| highest output during and after a 1 ms supply ramp | at most 1.32 | 1.2642 | V | ff_hot iload=30m tramp=1m vdd=1.6 | 1.1994 | 1.2642 | met on the schematic |
| peak input current through a 10 us supply ramp and the soft start | at most 150 | 137.35 | mA | ff_hot cout=2.7u iload=30m vdd=3.6 | 10.566 | 137.35 | met on the schematic |
| settling after a second 10 us supply ramp that follows 1 ms at 0 V, from that ramp's start | at most 100 | 95.515 | us | ss_hot iload=30m vdd=3.6 | 60.886 | 95.515 | met on the schematic |
| highest output after the second 10 us supply ramp of a quick power cycle | at most 1.32 | 1.2002 | V | tt iload=0 vdd=3.6 | 1.1992 | 1.2002 | met on the schematic |
| lowest output through VIN steps 1.6 -> 3.6 -> 1.6 V with 1 us edges and their recovery | at least 1.14 | 1.1792 | V | ff_hot cout=0.3u iload=30m | 1.1792 | 1.1952 | met on the schematic |
| highest output through VIN steps 1.6 -> 3.6 -> 1.6 V with 1 us edges and their recovery | at most 1.26 | 1.2157 | V | ss_hot cout=0.3u iload=30m | 1.2016 | 1.2157 | met on the schematic |
| droop of a 0 -> 30 mA step 200 us after a 30 -> 0 mA release (1 us edges) | at most 60 | 35.224 | mV | ss_cold cout=0.3u | 20.323 | 35.224 | met on the schematic |
| highest output when VIN returns from 1.22 V (deep dropout at 30 mA) to 1.8 V in 1 us | at most 1.32 | 1.3435 | V | ff_hot | 1.1999 | 1.3435 | missed on the schematic |
| stage 2's gain gm3 / gm(MN4) at 30 mA over the mismatch run: MN3 must keep enough of the fixed source | at least 2 | 2.3079 |  | ss_cold sample 23 | 2.3079 | 6.0719 | met on the schematic |
| phase margin of both loops at no load, 2.7 uF over the mismatch run (stage 3's mirror ratio spreads) | at least 45 | 47.726 | deg | ff_hot cout=2.7u esr=0 iload=0 sample 23 | 47.726 | 86.433 | met on the schematic |
| phase margin of both loops at 30 mA, 0.3 uF over the mismatch run | at least 45 | 55.016 | deg | ss_hot cout=0.3u esr=0 iload=30m sample 29 | 55.016 | 89.56 | met on the schematic |
| largest \|VGS\| of any device during start-up (rated 3.3 V) | at most 3.3 | 2.9585 | V | ff_hot vdd=3.6 | 2.6324 | 2.9585 | met on the schematic |
| largest \|VDS\| of any device during start-up (kept at 3.6 V, below the 5.3 V breakdown) | at most 3.6 | 3.5999 | V | ss_cold vdd=3.6 | 3.5871 | 3.5999 | met on the schematic |
| largest \|VGS\| of any device over the dropout sweep | at most 3.3 | 2.9685 | V | ff_hot | 2.0008 | 2.9685 | met on the schematic |
| largest \|VDS\| of any device over the dropout sweep | at most 3.6 | 3.5878 | V | ff_hot | 2.0418 | 3.5878 | met on the schematic |
| largest \|VGS\| of any device through the load step and its release | at most 3.3 | 3.0047 | V | ff_hot vdd=3.6 | 2.6324 | 3.0047 | met on the schematic |
| largest \|VDS\| of any device through the load step and its release | at most 3.6 | 3.5999 | V | ss_cold vdd=3.6 | 3.5871 | 3.5999 | met on the schematic |

## Open items

What is not met yet, or not built yet, as the project's list of open items (signoff/pending) gives it when this datasheet was written:

- kaudro:spec:dropout_exit_peak: 1.3435 V at ff_hot with the extracted driver (1.3202 V on the schematic) against 1.32 V, after three recorded attempts (design notes, "Dropout exit"): the overshoot comparator trips 19 to 28 mV above VREF at fb and takes 0.2 to 0.4 us to turn the pass device off; a lower trip point would let it take part in regulation
- crossings: at the crossings of the ranges ("Kaudro at the crossings", from make crossings with the driver extracted): startup_inrush 170 mA at ff, bcs, -40 C and 188 mA at ss, bcs, -40 C (limit 150); startup_settle 103.6 us at ff, wcs, 125 C (limit 100); dropout_exit_peak 1.343 and 1.340 V at ff, 125 C (as at ff_hot). Inrush and settling both follow I_tail / Cm, whose spread over these corners is wider than the window between the limits (design notes, "Inrush and settling"); breaking the tie needs a start-up current limit or a loop sped up only during the soft start
- fault-logic: planted logic fault: none until the power-good flag brings logic
- pass-layout: the pass device drawn with its bond pads: a later round of the specification
- power-good: the power-good flag (comparator and logic, self-checking bench, reset test in Icarus, stock OpenROAD flow): a later round of the specification

## Plots

Each caption names the run or the sweep record behind its plot and its view: the model, the schematic, or the driver extracted from its layout with the other blocks from schematic.

### Supply rejection

![Supply rejection](datasheet/psrr.png)

PSRR from VIN to VOUT at 30 mA, 1 uF. Solid: transistors, sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, on the extracted driver with the other blocks from schematic. Dashed: the model, psrr_model.csv (make sweeps at commit 533a115, corner all).

### Output noise

![Output noise](datasheet/noise.png)

Output noise density at 30 mA, 1 uF, with a noiseless reference. Dashed: the model, noise_model.csv (make sweeps at commit 533a115, corner all). Points: the transistors at 10 kHz, sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, on the extracted driver with the other blocks from schematic.

### Loop gain

![Loop gain](datasheet/loops.png)

Loop gain T of each loop at its lowest phase margin, by Tian's method (the outer loop broken at the feedback node, the Miller loop at its capacitor), sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, on the extracted driver with the other blocks from schematic.

### Start-up

![Start-up](datasheet/startup.png)

Start-up from a 10 us supply ramp at the slowest point, ss_hot cout=0.3u iload=30m vdd=1.6 (settled after 98.33 us), sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, on the extracted driver with the other blocks from schematic.

### Load step

![Load step](datasheet/loadstep.png)

A 0 to 30 mA load step and its release with 1 us edges, 1 uF, at the point of the largest excursion, ss_cold (32.56 mV), sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, on the extracted driver with the other blocks from schematic.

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

VOUT against VIN at 30 mA as VIN falls from 2.2 to 1.0 V over 2 ms, sign-off run "CI (.ci/run)" of 2026-12-24 at commit 533a115, on the extracted driver with the other blocks from schematic.

### Driver layout

![Driver layout](driver_layout.png)

The drawn driver core (stages 1 to 3 and Cm) from layout/driver.py, pictured by layout/png.py at commit 1b99420, from the drawn layout.
