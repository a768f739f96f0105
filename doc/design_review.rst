Kaudro: cases from the second review of the plan
================================================

Two cases, found by reading the plan and the specification. Each held for the plan
as it stood; this page says how the design answers it and which run shows it.
Figures are from the schematic (transistors with estimated wire loads); the runs
are named. Nothing here comes from the model or an extracted layout.

Case 1: a quick power cycle skips the soft start
------------------------------------------------

Held for the plan. The plan gave the soft-start node ss no discharge path: after
the supply drops to 0 V for a millisecond, ss keeps a few hundred millivolts (it
had leaked to 0.15 to 0.40 V in the bias block's own run), so on the next ramp
the soft start would begin part-way up, or above VREF, and the output could follow
the supply past 1.2 V.

Answer: the bias block's start-up circuit holds ss at ground through an NMOS (MDIS)
while its "not running" node is high; a capacitor from VIN to that node raises it
at once on a fast ramp, and it is released about 2 us after the reference runs, so
ss starts again from 0 V (1 to 5 mV left). The project's own rows
``powercycle_settle`` and ``powercycle_peak`` (bench powercycle: 3.6 V, 1 uF, no
load and 30 mA, a 10 us ramp, 500 us of regulation, 1 ms at 0 V, a second 10 us
ramp; limits 100 us and 1.32 V after the second ramp) run at every corner.
Whole ``signoff run`` of 2026-12-24: settling 63.6 us at tt, 91.2 us at worst
(ss_hot, 30 mA), peak 1.199 V. Status: fixed.

Case 2: stage 2's gain, its current budget and the positive loop
-----------------------------------------------------------------

Held for the plan. With stage 3 drawing about 1 mA at 30 mA and a load-tracking
part in stage 2's source, A2 >= 2 at 30 mA needs N I2 near 3 mA, while a tracking
gain N dI2/dI5 <= 0.5 leaves most of that to a fixed part, which at no load makes
A2 about 120 and the Miller loop too fast for the gate pole; and a tracking part
large enough to matter closes a positive loop of gain near 3.

Answer: there is no load-tracking part, so there is no positive loop (stage 2
takes nothing from the gate: N dI2/dI5 = 0 by construction, not by measurement).
Stage 3's current at 30 mA is set instead by MP3, a wide PMOS that shares the pass
device's VSG and at heavy load switches R2 (2 kOhm) across the gate: about 0.4 mA
at 30 mA rather than 1 mA. A fixed I2 of 9 units (8.2 to 9.3 uA over the corners)
then covers N I5 with room left for MN3. This costs 4 uA more in stage 2 than the
plan's 5 uA; the regulator's ground current is 78.0 uA at tt, 3.6 V (limit 80).
The gate capacitance at no load is 7.1 pF (the pass device in subthreshold; hand
run of its operating point at tt), not the strong-inversion 15 pF that the case
assumed, so the gate pole at no load (R1 = 40 kOhm) stays 3 to 4 times above the
Miller loop's P2 at 0.3 uF.

Operating points from the opt bench (``signoff sim signoff/kaudro.toml opt
--corner C``), at no load and at 30 mA; N is the effective ratio I5 / I4 (drawn
200), K has no value (no tracking part):

========  =========  =========  ==========  ==========  ========  ========  =========  =========
corner    I2, 0 mA   I2, 30 mA  I5, 0 mA    I5, 30 mA   N, 0 mA   N, 30 mA  A2, 0 mA   A2, 30 mA
========  =========  =========  ==========  ==========  ========  ========  =========  =========
tt        9.32 uA    9.32 uA    12.8 uA     425 uA      128       130       54.5       3.82
ss_cold   8.96 uA    8.94 uA    15.6 uA     449 uA      96.9      96.8      30.4       2.29
ss_hot    8.20 uA    8.18 uA    8.82 uA     389 uA      157       160       91.8       4.59
ff_hot    9.17 uA    9.17 uA    7.53 uA     386 uA      156       161       117        5.20
========  =========  =========  ==========  ==========  ========  ========  =========  =========

Against the limits of the case: A2 >= 2 at 30 mA holds at every corner (2.29 at
ss_cold); the positive loop's gain is 0 (no tracking part); the out2 and gate
poles stay above the Miller loop's P2 at every load, shown by the Miller loop's
phase margin at every locked load, Cout and ESR (row ``phase_margin``): 55.4 deg
at worst at 30 mA, 0.3 uF (ss_hot), 58.6 deg at tt at 100 uA, 0.3 uF. The case
stays as the project's row ``stage2_gain_30m`` (A2 at 30 mA at least 2, at every
corner, from the opt bench). Status: fixed, by a different structure than the
case suggested (no tracking at all rather than an MN3 whose strength rises with
load).
