# Kaudro

Kaudro is a 1.2 V, 30 mA low-dropout regulator for the RF and baseband rails of a
radio SoC, on IHP SG13G2's 3.3 V devices. It runs from an input of 1.6 to 3.6 V over
-40 to 125 C, with an output capacitor of 0.3 to 2.7 uF (ESR 0 to 10 mOhm) and a
0.4 V reference, both outside the IP.

Its loop has four stages and one Miller capacitor. The third stage, the gate
driver, is biased dynamically: a PMOS that shares the pass device's VSG (MP3)
switches a small resistor (R2) into the driver's load as the load current rises, so
the gate pole climbs with the output pole at heavy load while the driver idles on a
few microamps at no load. A soft-start input on the first stage, fed from a ramp
in the bias block, brings the output up in regulation.

```
 VIN ──┬────────────┬──────────────┬──────────────────────┬────────────┐
       │            │              │        R1 ∥ (MP3+R2) │            │
 VREF ─┤  stage 1 ──┼─ out1 ─► stage 2 ─ out2 ─► stage 3 ─┴─ gate ─► pass ──┬── VOUT ── Cout+ESR, load
 fb ───┤  (PMOS     │    ▲     (CS MN3,       (MN5 = N x MN4,   (PMOS,     │
 ss ───┤   pair)    │    │      diode MN4)     cascode MN6)     10 mm)     │
       │            │    └──── Cm: top plate on out1, lower plate cmb ◄────┤
       └────────────┴──────────────────── divider x1/3, C2 ∥ RF1, C3 ∥ RF2 ◄┘
 bias: beta multiplier + CTAT + start-up ──► pb (PMOS sources), vcas (stage-3 cascode),
       ss (soft start), hold (start-up hold)
```

Start-up runs in a fixed order. While the bias reference starts, its start-up
node holds ss at 0 V. Once the reference runs, a hold of about 2 us keeps stage 3
off and drives out1 to MN3's working VGS (a replica of MN3 fed from a PMOS mirror),
so the Miller capacitor is charged before the loop closes and the pass device
cannot turn on by itself. Then ss ramps and the output follows it at stage 1's
slew rate, which bounds the input current into 2.7 uF. Once the reference runs, the
start-up node is held low, so a supply step cannot restart the sequence.

Two circuits act only outside regulation. When the pass device is fully off (MN4
carries under about 10 nA, for example after a load release), a 300 Ohm switch on
VOUT in the divider block discharges the overshoot before stage 1 winds up. When
the output rises 60 to 80 mV above 1.2 V (a comparator of fb against VREF, for
example on an exit from dropout), stage 3 is turned off and out1 is driven back to
its working level.

The driver core (stages 1 to 3 and Cm) is drawn by layout/driver.py and signed
off in signoff/driver.toml; the pass device with its bond pads is drawn by
layout/pass.py and signed off in signoff/pass.toml. Every row of
signoff/kaudro.toml is simulated with the driver and the pass device extracted from
those layouts and the bias, divider and power-good comparator from their
schematics.

The pass device is 50 fingers of 200 um at L = 0.5 um, in five groups of ten with
an n-well tie between the groups, each gate contacted at both ends by a Metal1 ring.
Source and drain bands alternate up the fingers every 12.5 um, each stacked from
Metal2 to TopMetal2; on TopMetal2 they are the teeth of two combs whose 29 um
spines (TopMetal1 under TopMetal2) run down to the VIN and VOUT pads. An n-well ring
on VIN and a p+ ring on GND surround the device, and three of the kit's bond pads
(GND, VIN, VOUT) lie in a row below it. A sense device for the current limit, one
10 um finger at the same L (1/1000 of the pass device), sits at the top of the gap
right of the middle group, on the same gate ring and VIN band; its drain leaves on
Metal2 as the isense pin. Until the limit is built its drain is tied to VIN in
cells/kaudro_loop.spice, so it carries no current. VOUT carries the kit's ESD diodes,
diodevdd_2kv to VIN and diodevss_2kv from GND, under its spine. VIN has no clamp to
GND: the kit's clamps, nmoscl_2 and nmoscl_4, are built from its 1.2 V thin-oxide
NMOS (their models are in the kit's low-voltage MOS library), which 3.6 V would
overstress, and the kit has no clamp for its 3.3 V devices. The divider's top
connects to VOUT at its pad: a Metal3 line leaves the pad on its far side and
ends at the cell's upper edge, where the divider meets it, so the drop in the drain
strap stays inside the loop. The extraction holds capacitance only, so
layout/pass.py prints the straps' drop from its drawn widths and the kit's sheet
resistances at 125 C: 2.79 mV at 30 mA from the pads to the farthest finger,
VIN and VOUT together, and 5.2 mA/um on the spines at 150 mA against the kit's
16 mA/um halved for 125 C. The driver core covers 83,731 um² and the pass device
with its pads 90,663 um² (signoff's driver.area_um2 and pass.area_um2, from the
drawn layouts, in the CI run whose results follow).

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

The power-good flag has an analog half in the VIN domain and a logic half in dvdd.
The feedback divider is cut into 27 equal units, with fb at 9 and pgfb at 10 from
ground, and a second tap, pgr, seven ninths of the way up the tenth unit. The
comparator, on a quarter of the bias unit, sets the VREF device against one PMOS on
each tap, all on one tail over an NMOS mirror. Each tap's output pulls down the good
node of a latch while that tap is below VREF: pgfb's always, pgr's only while the
latch is not good. So the flag rises when pgr passes VREF (VOUT = 1.105 V) and falls
when pgfb does (1.080 V); the hysteresis is a ratio of matched resistors and does
not move with temperature. A supply comparator (a resistor tap of VIN against a
VREF-side replica) forces not good while VIN is below about 1.45 V, whatever the
bias or the pair do, and holds the latch in its not-good state, so the latch always
wakes there. A 3.3 V NMOS pulls a dvdd node down against a weak dvdd pull-up, only
while the supply is good, and a dvdd inverter gives pgok. While dvdd itself ramps
up, the weak pull-up hardly conducts and pgok follows dvdd for part of the ramp, so
pgok is valid once dvdd is up. pgood.sv, clocked at 1 MHz,
raises pg on the 16th consecutive good sample of pgok after a two-flop
synchroniser; pgok low or rst_n low clears pg and the count at once, without a clock.
The whole-circuit benches run pgood.sv through ngspice's d_cosim.

## The model

model/kaudro.va is a Verilog-A model of the regulator with its four pins vin, vout,
vref and gnd (the power-good flag is not in it), compiled by OpenVAF for ngspice. It is written as the loop's equations: stage 1 as gm1 (with the
pair's own pole) into out1, stages 2 and 3 as transconductances into out2 and the gate,
Cm, the divider with C2 and C3, and the paths by which VIN reaches out1, out2 and the
gate. The pass device and MP3 follow one fitted I-V law in VSG and VSD, so the model
regulates from 1.6 to 3.6 V and its pass current is large-signal. A card describes one
operating point (`iload`, and `vfit`, the VIN it was fitted at); the gains of stages 1
to 3 and the supply paths are small-signal values of that point.

model/fit.py is the `model` bench. At each corner it runs block benches (the driver
with the bias, pass device and divider wired by the bench itself, both loops closed at
DC and opened for AC, at six loads and three VINs; the pass device alone; the divider
alone; stage 1's input noise), fits a card for every point into kaudro_model.lib in the
run folder, and compares the model's PSRR at 20 kHz, 30 mA, 1 uF with the transistors'
(`psrr_20k_delta_db`, row model_psrr_20k). It also prints the agreement from 10 Hz to
10 MHz and the phase margins of both, the model's from its equations in numpy. A load
step on the model shows the pass device's large-signal current and the loop's response
with the gains of the card's load, but not the bias moving with the load, the clamps,
the discharge switch or the start-up circuits.

## Results

The block below is written by `make readme` after a whole `signoff run
signoff/kaudro.toml`. Its first line names the run, its date and the commit. Then
comes signoff's own table of the run (spec/table.md), copied as signoff wrote it
with the status and the view of every row, and then the lowest phase margin of each
loop over every corner and setting (from spec/values.csv); the margins at tt at
every load, output capacitor and ESR are in the datasheet. In that run the driver
core and the pass device are extracted from their layouts and the other blocks are
simulated from their schematics; the model row compares the Verilog-A model with
those transistors. Signoff's status column says "on the schematic" for every row of
this configuration, including those run on the extracted driver and pass device. Rows that are not met
stand in signoff/pending with their reason. The [datasheet](doc/datasheet.md)
shows the same table with the main curves.

<!-- results:begin -->
Sign-off run "CI (.ci/run) at bcaaccc" of 2026-12-25 at commit bcaaccc, copied from its spec/table.md by tools/table.py; do not edit it by hand.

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

Lowest phase_margin of each loop over every corner and setting: outer loop 49.47 deg (ff_hot cout=2.7u esr=0 iload=0), Miller loop 55.92 deg (ff_hot cout=0.3u esr=0 iload=300u).
<!-- results:end -->

## Where the design departs from the plan

- Stage 2's source is fixed (11 units of the bias current), with no load-tracking
  part: stage 3's current at 30 mA is set by MP3 and R2, so no local positive loop
  exists (the design review, section "Second review of the plan", case 2).
- Stage 1 has a headroom hold, stage 2 an anti-windup clamp on out1, and the
  start-up has a hold with an out1 precharge (see above).
- The divider draws 40 uA and Cm is 62 pF, for the phase margin over mismatch
  and the inrush; the ground current is 77.7 uA at tt, 3.6 V, 0.8 uA of it the
  power-good comparator's (iq and pgthresh benches at tt).
- A discharge switch on VOUT and an overshoot comparator act outside regulation.
- The flag's hysteresis comes from a second tap on the divider (pgr), chosen by the
  latch at the comparator's output, rather than a sub-unit switched in the divider
  or switches at the comparator's inputs: switches at the inputs chattered at the
  threshold, and switches in the sources added offset. pgr sits seven ninths of the
  way up the tenth unit, at 1.105 V, the centre of the rising window (the design
  review, section "Review of the divider's second tap").
- The flag's start-up rows come from the startup bench's runs rather than a bench
  of their own: the runs are the same.
- The whole-circuit benches (startup, regulate, pgsag) clock the logic from a
  digital oscillator (1 MHz, 1 ns edges) straight into it, not from an analog clock
  through 100 Ohm bridged in: the analog clock's edges made each start-up run four
  times slower and CI an hour and a half long, and the logic sees the same edges
  (design notes, "The logic's clock put CI at an hour and a half").
- The accuracy and dropout benches are slow transients rather than .dc sweeps:
  a .dc sweep's failed operating points fell back to a state with the soft start
  still charging.
- Each has its reason beside the devices or in the bench, and in the design
  notes.

## Commands

- `make sim`: the whole regulator powering up and regulating at the typical
  corner (`signoff sim signoff/kaudro.toml regulate --corner tt`).
- `make test`: the test command, and the only other one a new clone needs. It
  sets itself up on its first run (a venv in build/venv with numpy, scipy, pytest,
  matplotlib and klayout). It then runs the pytest suite, draws both layouts
  (`make layout`), runs `signoff run` on every configuration in signoff/
  (the benches at every corner, with the mismatch runs), writes the table of
  results to build/results.md and prints signoff/pending. The pytest suite comes
  first because it takes about a minute and catches a broken bench or script before
  the many minutes of sign-off.
- `make logic`: Icarus compiles the power-good logic (rtl/pgood.sv) alone into
  build/logic/pgood.vvp, which the startup, regulate and pgsag benches run through
  ngspice's d_cosim, and its two testbenches; `make sim`, `make signoff` and
  `make crossings` build it first, and `make test` runs it before pytest.
- `make model`: OpenVAF compiles model/kaudro.va into build/model/kaudro.osdi, which
  the model bench loads; `make signoff` builds it first.
- `make layout`: layout/driver.py and layout/pass.py write build/layout/driver.gds
  and build/layout/pass.gds (with build/layout/pass_straps.txt, the straps' drop and
  current densities), run with the Python named by PYTHON_EXE (/opt/eda/bin/python
  unless set); layout/pass_extract.py then writes the pass cell's extraction,
  build/layout/pass.spice.
- `make pictures`: the committed pictures of both layouts, doc/driver_layout.png and
  doc/pass_layout.png (layout/png.py), outside `make test`.
- `make readme`: after a whole run, rewrites the results block above.
- `make datasheet`: after a whole run and `make sweeps`, writes doc/datasheet.md
  and its plots in doc/datasheet/ from build/signoff/kaudro and the sweep records
  in doc/records (tools/datasheet.py). It is not part of `make test`. A plot whose
  waveform or record is missing stays out with its reason in the datasheet, and
  the command fails naming it.
- `make sweeps`: sweeps the model at every locked corner and writes its records to
  doc/records (tools/sweeps.py, outside `make test`, about six minutes with two
  ngspice runs at a time). At each corner it runs the model bench through `signoff
  sim` for that corner's cards, then the model alone in its own decks: PSRR from
  10 Hz to 10 MHz over every card's load, VIN (1.6 V, the corner's vdd, 3.6 V) and
  output capacitor (psrr_model.csv), a 0 to 30 mA load step over output capacitor
  and ESR (loadstep_model.csv), and the output noise at 30 mA, 1 uF
  (noise_model.csv). A point that fails stays in its record as a failed row or a
  `# failed:` line, and the command then exits non-zero.
- `make crossings`: runs each block's short benches at the crossings of the
  specification's ranges (outside CI, about ten minutes) and writes the record
  doc/crossings.md, which names its commit and what failed.
- `bash .ci/run`: what CI runs. It installs make and python3-venv if they are
  missing, checks for ngspice, OpenVAF, signoff, Icarus, the OpenROAD tools, Magic, the
  kit and the stock flow, then runs `make test`.

## Required tools

- **signoff**, the project's sign-off command (`signoff help`). Its last line is the
  verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed stands in signoff/pending, the one list of what is not met yet, which
  `make test` prints; SIGNOFF FAIL or ERROR fails CI.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- OpenVAF, for the Verilog-A model.
- Icarus Verilog 13 (iverilog, vvp) with ngspice's d_cosim shim (ivlng), for the
  power-good logic.
- Magic with the kit's technology, for the pass cell's extraction
  (layout/pass_extract.py).
- OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, and
  OpenROAD, OpenSTA (sta), Yosys and KLayout on PATH, for the flow bench.
- python3 with venv and pip; `make test` installs the Python packages itself.

## Files

- cells/: one block a file, hand-written SPICE: bias, stage1, stage2, stage3,
  pass, divider, pgcomp (the leaves), driver (stages 1 to 3 and Cm), kaudro_loop (every
  block wired, both loops open), kaudro (the IP).
- benches/: plain ngspice decks, one a bench, and the measurement scripts that
  signoff runs after them (pm.py: phase margins from Tian's loop gain; soa.py:
  the safe operating area). The psrr, noise, stability and opt benches print the
  output at their operating point (vout_op_v, one a load in opt) and no other
  figure when it lies outside 1.176 to 1.224 V. The psrr, startup, loadstep and
  dropout benches also write the curves that the datasheet plots into their run
  folders with wrdata (psrr.txt, startup.txt, loadstep.txt, dropout.txt).
- rtl/pgood.sv: the power-good flag's deglitch logic, synthesisable SystemVerilog.
  benches/logic/ holds its Icarus testbenches (a model of the analog half, a
  reference model of the flag's rules, the timing checks and the reset test) and
  benches/logic.py runs them as the logic bench.
- flow/: the stock OpenROAD flow's configuration for pgood, its SDC, the OpenSTA
  script and run.py, the flow bench (ORFS through to the routed design, then
  OpenSTA at the slow and fast standard-cell corners).
- model/: kaudro.va (the Verilog-A model) and fit.py (the model bench: block benches,
  fit, and the comparison with the transistors).
- signoff/: kaudro.limits.toml (an equal copy of the locked limits),
  kaudro.toml (cells, benches, the project's own rows), driver.toml (the drawn
  driver: DRC, LVS, extraction and its input offset), pass.toml (the drawn pass
  device: DRC, LVS, extraction and its current at the dropout's operating point,
  benches/passdrive.sp), pending.
- layout/: driver.py (the driver core's layout, drawn from the kit's PCells and
  wired by hand), pass.py (the pass device with its pads and ESD diodes, likewise),
  pass_extract.py (the pass cell's extraction: Magic's transistors and capacitance
  with the ESD diodes, which Magic does not know, added on their matched nets),
  rules.py (the specification's two kit rules measured on a GDS: LU.b and the space
  beside wide metal), png.py (doc/driver_layout.png, doc/pass_layout.png).
- tools/table.py: the README's results block from a run's spec folder.
  tools/datasheet.py: doc/datasheet.md and its plots.
  tools/crossings.py and crossings.toml: the crossings run.
  tools/sweeps.py: the model's sweeps and their records in doc/records.
- tests/: the pytest suite. tests/cases/ holds the inputs it uses (stand-ins with
  known answers, sample data), tests/faults/ the planted faults that signoff
  applies to a copy of the project.
- doc/: the design notes (design-notes.md: each design failure met, with its
  cause and fix) and the design review (design_review.rst: every failing case of
  the reviews of the plan and of the first cut, with its fix and the run or test
  that answers it). doc/records/ holds the model's sweep records, which
  `make sweeps` writes, each naming the commit it was made at.
