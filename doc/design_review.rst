Kaudro: design review
=====================

Kaudro's plan was reviewed twice before the first cut, the first cut once, and the
changes made after that review twice more; the plan of the later round (the
power-good flag, the pass device with its pads, the current limit) once, and the
flag's second divider tap once more before it was built. Each failing case is listed here with
its severity, what we changed (or why nothing), and the run or test that shows the
answer. The figures of the first two tables come from the whole ``signoff run
signoff/kaudro.toml`` of the first cut (commit c5787a9, schematic with estimated
wire loads); the circuit has changed since, and the current figure of every row,
with the driver extracted from its layout, is in the README's table of results.
Nothing here comes from the model.

Review of the plan
------------------

The design review of the plan had twelve findings.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - DR1
     - At no load and 2.7 uF the outer crossover sat too close to the Miller
       loop's P2 (it must stay below P2 / 2.2).
     - high
     - A faster and flatter outer loop at no load: the divider draws 47 uA,
       R1 = 40 kOhm, gm1 and Cm doubled together (16 uS, 52 pF), and a CTAT share
       in the bias current so that gm1 no longer rises at ff, 125 C.
     - Stability bench, row phase_margin at no load and 2.7 uF. Met: outer loop
       56.4 deg at tt and 47.8 deg at ff_hot, the binding case.
   * - DR2
     - PSRR at 20 kHz rests on the Miller loop's gm2''/gds4 with the pass device
       saturated, and could miss 45 dB at 1.6 V.
     - medium
     - MP3 = 1/50 of the pass device switching R2 = 2 kOhm onto the gate, I2 =
       9 uA, and a cascoded bias reference whose pb follows VIN.
     - Psrr bench, row psrr_20k at 1.6 and 3.6 V. Met: 52.6 dB at tt, 50.4 dB at
       ss_cold and 49.3 dB at ss_hot, all at 1.6 V.
   * - DR3
     - With a fixed I2 the Miller loop could not be compensated at heavy load.
     - high
     - No load-tracking part in stage 2. Stage 3 draws about 0.4 mA at 30 mA
       (set by MP3 and R2), which a fixed I2 of 9 units covers. See the second
       review, case 2.
     - Stability bench at 30 mA and 0.3 uF and at the switch-over loads, and the
       opt bench. Met: Miller loop 61.8 deg at tt, 55.4 deg at ss_hot.
   * - DR4
     - A2 grows at light load, so out2's pole and the gate pole could fall below
       P2.
     - high
     - R1 = 40 kOhm keeps the gate pole 3 to 4 times above P2 at no load and
       0.3 uF, and MN3 = 40u/2u runs nearer weak inversion.
     - Stability bench at no load and 100 uA, 0.3 uF. Met: Miller loop 60.4 deg
       at no load and 58.6 deg at 100 uA, at tt.
   * - DR5
     - Breaking the loop only at fb hides an unstable Miller loop.
     - high
     - Both loops are broken and judged, each with the other closed.
     - Stability bench (fb_div/fb_amp and vout/cmb, pm_deg for each) and the
       regulate bench's ripple_mv. Met at every locked load. Ripple under 1 uV
       peak-to-peak at tt (``signoff sim signoff/kaudro.toml regulate --corner tt``).
   * - DR6
     - The load grid skipped the dynamic bias's switch-over.
     - medium
     - The grid holds 0, 0.1, 0.3, 1, 2, 3, 5, 10, 20 and 30 mA.
     - Row phase_margin. Met at every load and corner (the README's margins
       table at tt).
   * - DR7
     - At start-up the loop rails and the output follows VIN past 1.2 V.
     - high
     - A soft start from the bias block, a headroom hold in stage 1 and an
       anti-windup clamp on out1 in stage 2.
     - Startup bench (rows startup_settle and startup_peak) at 1.6 and 3.6 V,
       0 and 30 mA, 0.3 and 2.7 uF, with own rows on a 1 ms ramp and on a power
       cycle. Met: settling 64.0 us at tt and 95.9 us at ss_hot (limit 100),
       peak 1.202 V at most. On a 1 ms ramp the output settles at most 878 us
       after the ramp starts and peaks at 1.258 V.
   * - DR8
     - The pass device's off-current at ff, 125 C could exceed the divider
       current and lift the output at no load.
     - medium
     - None needed. The divider's 47 uA is far above the 0.7 uA of off-current
       (ff, 125 C, 3.6 V, VSG = 0, hand-run operating point).
     - Accuracy bench at ff_hot, row accuracy_high. Met: highest output 1.209 V
       over the mismatch run at every corner.
   * - DR9
     - Leakage of MN5 and MN6 through R1 could hold the gate below VIN at ff,
       125 C.
     - medium
     - None needed. At no load the pass device needs a VSG of 241 mV at ff_hot to
       carry the divider current, so MN5 is biased and its leakage does not
       matter.
     - Opt bench, vsg_mv_0 (``signoff sim signoff/kaudro.toml opt --corner
       ff_hot``), and row accuracy_high. Met.
   * - DR10
     - The pass device was budgeted by its resistance rather than by its current
       at the knee.
     - medium
     - The pass device (10 mm / 0.5 um) is sized by its current at the knee. At
       ss, -40 C it carries about 50 mA at VSD 0.28 V and VSG 1.13 V, where the
       300 mV dropout needs 36 mA.
     - Dropout bench, row dropout at every corner. Met: 81.9 mV at tt and
       166.8 mV at ss_cold, where the headroom hold sets it (limit 300).
   * - DR11
     - bias_startup passes as 0/0 with a dead bias, and no slow ramp is started.
     - high
     - The biasup bench prints no ratio when the forced point's current is
       below a tenth of the design value. Own rows start the regulator on a
       1 ms ramp.
     - Biasup bench (row bias_startup at 10 us and 1 ms ramps), its known-answer
       tests with a stuck reference, and the own rows startup_1ms_settle and
       startup_1ms_peak. Met: ratio 1.000 at every corner and ramp.
   * - DR12
     - The transient load of 1.2 V / iload divides by zero at no load.
     - low
     - Every transient bench leaves the load out at iload = 0.
     - Startup, iq and regulate benches at no load, and their known-answer
       tests. Met. The load step's release gives dv_release_mv = 23.5 mV at tt
       (``signoff sim signoff/kaudro.toml loadstep --corner tt``).

Second review of the plan
-------------------------

A second reading of the plan and the specification found two more cases. Both
held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - case 1
     - A quick power cycle skips the soft start. The plan gave ss no discharge
       path, so after 1 ms at 0 V it kept 0.15 to 0.40 V and the next ramp would
       start part-way up, letting the output follow VIN past 1.2 V.
     - high
     - The bias block's start-up circuit holds ss at ground through MDIS while
       the reference is off. A capacitor from VIN lifts that hold at once on a
       fast ramp, and it lets go about 2 us after the reference runs, so ss
       starts again from 0 V (1 to 5 mV left).
     - Own rows powercycle_settle and powercycle_peak (3.6 V, 1 uF, no load and
       30 mA, 1 ms at 0 V between two 10 us ramps; limits 100 us and 1.32 V).
       Met: settling 63.6 us at tt and 91.2 us at ss_hot with 30 mA, peak
       1.199 V.
   * - case 2
     - Stage 2's gain, current budget and positive loop. With stage 3 drawing
       about 1 mA at 30 mA and a load-tracking part in stage 2's source, A2 >= 2
       at 30 mA needs N I2 near 3 mA. A tracking part large enough to matter
       closes a positive loop of gain near 3, and the fixed remainder makes A2
       about 120 at no load.
     - high
     - No load-tracking part, so no positive loop. MP3 shares the pass device's
       VSG and at heavy load switches R2 (2 kOhm) across the gate, so stage 3
       draws about 0.4 mA at 30 mA. A fixed I2 of 9 units (8.2 to 9.3 uA) covers
       N I5 and leaves MN3 its share. This costs 4 uA more than the plan's 5 uA,
       and the ground current is 78.0 uA at tt, 3.6 V (limit 80).
     - Own row stage2_gain_30m (A2 at 30 mA at least 2, every corner) from the
       opt bench, and row phase_margin. Met: A2 = 2.29 at ss_cold, Miller loop
       55.4 deg at worst (30 mA, 0.3 uF, ss_hot).

For case 2 the gate capacitance at no load is 7.1 pF (the pass device in
subthreshold, hand-run operating point at tt) rather than the strong-inversion
15 pF the case assumed, so the gate pole with R1 = 40 kOhm stays 3 to 4 times
above the Miller loop's P2 at 0.3 uF. The opt bench (``signoff sim
signoff/kaudro.toml opt --corner C``) gives the operating points below. N is the
effective ratio I5 / I4 (drawn 200).

========  =========  =========  ==========  ==========  ========  ========  =========  =========
corner    I2, 0 mA   I2, 30 mA  I5, 0 mA    I5, 30 mA   N, 0 mA   N, 30 mA  A2, 0 mA   A2, 30 mA
========  =========  =========  ==========  ==========  ========  ========  =========  =========
tt        9.32 uA    9.32 uA    12.8 uA     425 uA      128       130       54.5       3.82
ss_cold   8.96 uA    8.94 uA    15.6 uA     449 uA      96.9      96.8      30.4       2.29
ss_hot    8.20 uA    8.18 uA    8.82 uA     389 uA      157       160       91.8       4.59
ff_hot    9.17 uA    9.17 uA    7.53 uA     386 uA      156       161       117        5.20
========  =========  =========  ==========  ==========  ========  ========  =========  =========

Review of the first cut
-----------------------

The review of the first cut (commit ed0d2d3) found eight cases, each measured on
that design with a short ``signoff sim`` run of a bench written for it. The
figures in the last column come from the runs named there; "schematic" means
``signoff sim ... --schematic`` at all four locked corners.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 30 28 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
     - status
   * - R1
     - Start-up kick: while the bias starts, stage 2's source is live but out1 is
       at 0 V, so stage 3 pulls the gate down: 0.56 to 0.64 A from VIN at tt,
       2.7 uF, and 0.13 A more as the soft start charges 2.7 uF.
     - high
     - A hold from the bias block keeps stage 3 off and ss at 0 V while out1 is
       driven to MN3's VGS at about 20 uA (design notes, "Start-up kick"). The
       soft start's current into 2.7 uF is bounded by Cm (62 pF), which sets the
       slew rate.
     - Own row startup_inrush (every corner, 1.6 and 3.6 V, 0.3 and 2.7 uF, 0 and
       30 mA). Schematic: 137.5 mA at worst (tt, 2.7 uF, 30 mA).
     - met
   * - R2
     - Line step: VIN 1.6 -> 3.6 V in 1 us re-armed the start-up (output 1.41 V,
       then a restart).
     - high
     - MNL holds the start-up node low while vcas is up.
     - Own bench linestep, rows linestep_low and linestep_high (1.14 to 1.26 V).
       Schematic: 1.193 to 1.207 V.
     - met
   * - R3
     - The psrr, noise, stability and opt benches gave figures at any operating
       point, even one out of regulation.
     - high
     - Each prints the output at its operating point (vout_op_v) and no figure
       outside 1.176 to 1.224 V; opt checks both of its loads. The operating
       point is retried with weaker shunts before a bench gives up (design notes,
       "Operating points at ss, -40 C").
     - Known-answer tests with stand-ins at 1.10 and 1.30 V and one at 1.08 V
       under 30 mA (tests/test_benches.py, section operating-point window).
     - met
   * - R4
     - The soft start outran the pass device at ss, bcs, -40 C, 1.6 V (peak
       1.24 V, settled after 410 us) and was slow at ff, wcs, 125 C, 3.6 V
       (102 us).
     - medium
     - The start-up was rebuilt (R1). Inrush and settling both follow I_tail /
       Cm, whose spread over the crossings is wider than the window between the
       two limits (design notes, "Inrush and settling").
     - Startup bench at the crossings (``make crossings``, record in doc/).
     - open, listed in signoff/pending
   * - R5
     - A load release winds stage 1 up: a step 200 us later drooped 166 to
       226 mV.
     - medium
     - A discharge on VOUT while the pass device is off (a detector on MN4's
       current in stage 2, about 4 mA through 300 Ohm in the divider block).
     - Own row load_after_release (0.3, 1 and 2.7 uF, at most 60 mV).
       Schematic: 32.4 mV at worst.
     - met
   * - R6
     - Dropout exit overshoots by the depth of the windup: VIN 1.22 -> 1.8 V at
       30 mA gave 1.42 V at ff, 125 C, 1.6 V and 1.46 V at ss_hot.
     - high
     - An overshoot comparator (fb against VREF) turns stage 3 off and resets
       out1 through the precharge. Three recorded attempts (design notes,
       "Dropout exit").
     - Own row dropout_exit_peak (at most 1.32 V, 1 uF). Schematic: 1.3202 V at
       ff_hot.
     - open, listed in signoff/pending
   * - R7
     - MN4 (1 um2) against MN5 spreads N: over 30 samples the phase margin fell
       to 44.9 deg and stage 2's gain at 30 mA to 2.00.
     - medium
     - I2 from 9 to 11 units, paid for by the divider (47 -> 40 uA); Cm 62 pF.
     - Own rows phase_margin_mismatch_noload, phase_margin_mismatch_30m and
       stage2_gain_30m, 30 samples at every corner. Schematic: 46.0 deg and 2.50
       at worst.
     - met
   * - R8
     - Cm (one 186 um MIM) is larger than the largest MIM device (MIM.g).
     - medium
     - Cm as eight repeated cap_cmim units of 72 um in the schematic and the
       layout.
     - signoff/driver.toml: DRC and LVS of the drawn driver.
     - met

Review of the changed plan
--------------------------

The repairs changed the start-up and added circuits, so the changed plan was
reviewed before it was built, by a reading of the specification and the changed
plan alone. The first round found four faults.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - C1
     - Start-up settling had no margin at ss, 125 C, 1.6 V (98 to 100 us against
       100 us), and a final value off by mismatch adds to it.
     - high
     - A shorter hold, and stage 1's mirror widened so that the output no longer
       waits for ss (design notes, "No input range at 0 V").
     - Row startup_settle. Schematic: 97.9 us at worst (ss_hot, 1.6 V, 0.3 uF,
       30 mA): met, with a thin margin.
   * - C2
     - The precharge switch (an NMOS with its gate on hold) cannot pass 0.8 V at
       VIN = 1.6 V, so out1 comes up short and the kick returns (0.21 A at ss,
       -40 C).
     - medium
     - As the review proposed: the precharge current comes from a PMOS mirror on
       VIN and the replica diode's source is switched to ground.
     - Row startup_inrush at 1.6 V at every corner: met.
   * - C3
     - The release discharge stays on until stage 1 has unwound, so it turns the
       overshoot into an undershoot at least as deep.
     - medium
     - None beyond the design as built: the measured dip after a release is
       21 mV at worst (1.179 V, inside 2%), because the strong discharge removes
       the overshoot before stage 1 winds up far.
     - loadrelease bench (lowest output after the release, recorded in the design
       notes); no row bounds the dip itself.
   * - C4
     - The plan's inrush figure did not agree with the slew rate it stated.
     - low
     - The inrush is Cout I_tail / Cm; Cm was raised to 62 pF.
     - Row startup_inrush: met.

The second round read the changes that followed (the overshoot comparator and its
use of the precharge, the clamps and the resizing) and found three faults.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - C5
     - The dropout-exit peak exceeds 1.32 V with 0.3 uF (a reduced circuit gave
       1.33 to 1.36 V): the output rises 2.5 times faster, the comparator trips
       19 to 28 mV above VREF at fb (not the 10 mV planned) and the gate needs 0.14
       to 0.24 us to reach VIN.
     - medium
     - None yet. The row is at 1 uF, where the peak is also just over the limit;
       it stays open with its attempts (design notes, "Dropout exit").
     - Own row dropout_exit_peak (1 uF): listed in signoff/pending.
   * - C6
     - Over mismatch the comparator's trip moves with sigma 2.9 mV at fb, and
       the peak by about 2.9 mV per mV: about a third of parts exceed 1.32 V at
       ff, 125 C.
     - medium
     - None yet, for the same reason as C5. The same analysis found no trip in
       regulation: the lowest of 200 samples trips 11.2 mV above VREF (1.234 V
       at the output).
     - As C5.
   * - C7
     - With ov as the enable, the precharge drove out1 to MN3's VGS at 20 uA,
       far above its level at 30 mA, so the pass device stayed off after the
       peak. Measured: the output fell to 1.019 V at ff_hot, 1 uF.
     - low
     - On an overshoot the precharge runs at a third of its start-up current
       (2 uA into the mirror), through a wider switch. Measured: the output stays
       at 1.199 V or above after the peak and is within 2% of 1.2 V 15 to 25 us
       after the exit.
     - dropexit bench at ff_hot and ss_hot, 0.3 and 1 uF (scratch runs of the
       same deck, lowest output after the peak); no row bounds the dip.

Review of the later round
-------------------------

The plan of the later round was read by one reviewer with the specification, the
plan, the locked limits and the netlists of commit 0505793. Findings L1 and L5 were
shown by short ngspice runs on that circuit with the extracted driver, the others by
arithmetic on the plan's own figures. The power-good flag answers L1, L3 and L4, and
the pass device's layout answers L5. L2 belongs to the current limit, which is not
built yet and stands in signoff/pending. The figures in the last column come from
``signoff sim`` runs of the named bench on the schematic of bias, divider and pgcomp
(pgthresh) or on the whole circuit with the driver extracted (startup, pgsag), at the
four locked corners with the mismatch run (30 samples) where the row has one.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - L1
     - Nothing in the comparator sensed VIN: on a 1 us fall of VIN to 1.0 V at
       ss_cold the pair's tail fell from 521 to 3.1 nA and the flag outlived the
       sag by up to 6.1 us; powering down, it stayed good to VIN = 0.41 V.
     - high
     - A supply comparator in pgcomp: 8 of 29 rhigh units of VIN, with the same
       ratio in capacitors so that it follows 1 us edges, against a replica of the
       VREF side. Below about 1.45 V it forces the latch not good and turns the
       level shift off, so pgok is low without VIN, bias or a working pair.
     - Rows pgthresh_vin_low_13 and pgthresh_vin_low_10 (limit 2 us): at worst
       1.85 and 1.10 us (ff_hot). pgsag at every corner: pg is already low when
       VOUT passes 1.092 V in the sag (pg_sag_fall 0 us, limit 5 us), and falls
       at VIN = 1.387 V or above in the power-down (pg_powerdown, limit 1.3 V).
   * - L2
     - The current limit's window (45 to 150 mA) breaks start-up settling with
       2.7 uF and the inrush row.
     - medium
     - None yet: the current limit is not built. The window of 65 to 130 mA stands
       in the plan.
     - Listed in signoff/pending under current-limit.
   * - L3
     - With 30 units and pgfb at 11 the rising threshold sat 1.9 mV above the
       bottom of its window, and about 28 % of samples fell below it.
     - high
     - 27 units, pgfb at 10 (0.4 V at VOUT = 1.080 V, the centre of the falling
       window), and a second tap pgr for the rising threshold (see the next
       section); offset sigma about 0.9 mV at the taps from 100 um2 input devices.
     - Rows pgthresh_rising (1.1022 to 1.1120 V against 1.092 to 1.116 V),
       pgthresh_falling (1.0749 to 1.0888 V against 1.068 to 1.092 V) and
       pgthresh_hysteresis (21.8 mV at least, against 12 mV), every corner over the
       mismatch run.
   * - L4
     - A clock range of 32 kHz to 50 MHz broke the flag's timing rows, and a
       stopped clock held pg high.
     - medium
     - The clock is 1 MHz. pgok low clears pg and the count asynchronously, and
       the release passes through the two-flop synchroniser.
     - Logic bench (clock stopped and restarted, reset in mid-count): rows
       logic_bench and logic_reset. Row pg_sag_fall (pgsag).
   * - L5
     - Extraction gives each of the pass device's 500 fingers an instance, and a
       whole-circuit run becomes five times slower.
     - medium
     - The pass device drawn in 50 fingers of 200 um (layout/pass.py), with the
       schematic's ng = 50; its extraction holds 50 instances.
     - One start-up run alone on the machine (tt, 0.3 uF, 30 mA, 1.6 V, digital
       clock): 13.8 to 17.5 s with the schematic's single ng = 500 instance, 19.9 s
       with the 50 extracted fingers, with the same settling time (70.27 against
       70.28 us). Since commit 135b947 every whole-circuit row runs with the pass
       device extracted.

Review of the divider's second tap
----------------------------------

Building the flag changed its plan: the rising threshold comes from a second tap,
pgr, on the tenth unit of the divider, chosen by the comparator's latch, instead of
a sub-unit switched by the output. The changed plan was read before it was built,
by a reading of the specification and the changed plan alone, and three faults were
found.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - P1
     - A tap placed by the hysteresis alone put the rising threshold off the
       centre of its window, so the offset's spread reached one edge first.
     - medium
     - pgr seven ninths of the way up the tenth unit: VREF at pgr is VOUT =
       1.10455 V, 0.55 mV above the centre of 1.092 to 1.116 V.
     - Row pgthresh_rising over the mismatch run, every corner.
   * - P2
     - The latch's state at power-up is not defined: it can wake in its good
       state and raise the flag with VOUT between the thresholds.
     - high
     - A wake reset: vok inverted pulls the latch's good node low while the supply
       is low, so the latch always wakes not good.
     - Row pgthresh_wake: VIN returns from 1.0 V and from 1.3 V with VOUT at
       1.09 V, after a good flag; pgok stays low at every corner over the mismatch
       run. The planted fault pg_wake_reset (the reset left out) turns pgok high
       after the return from 1.3 V (schematic, tt).
   * - P3
     - Switches that choose the tap at the comparator's inputs put their charge
       and resistance on the taps and chatter at the threshold.
     - medium
     - No switch at the inputs: one PMOS on each tap against the VREF device, on
       one tail, and the latch chooses which output may pull the good node down.
     - Rows pgthresh_rising, pgthresh_falling and pgthresh_hysteresis.


Review of the current limit's first cut
---------------------------------------

The first cut of the current limit was read before it was built into the project,
by a reading of the specification, the plan and the concrete netlist alone. In that
cut a sense PMOS of 10 um (1/1000 of the pass device, gate on the gate, source on
VIN) feeds an rppd of about 7.6 kOhm (2 um by 58 um), and an NMOS of 4 um by 1 um
on that node pulls out2 down. Its limit spans 86.7 to 104 mA at the four locked
corners, VIN 1.6 and 3.6 V, with VOUT held at 0 and 1.0 V (schematic, our own
decks). The reviewer ran short transients of that circuit on the schematic at the
locked corners and at two crossings (ss, bcs, -40 C and ff, wcs, 125 C). None of
the three faults is fixed yet, and the current limit stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run or test
   * - C1
     - At ss, bcs, -40 C, VIN 3.6 V in 10 us, 2.7 uF and no load, the limit holds
       126.5 mA until VOUT reaches 1.2 V. VOUT then overshoots to 1.257 V, and
       the release detector turns the pass device off and lets VOUT fall to
       1.154 V. It settles only at 160.9 us, against 100 us. Without the limit,
       the same run settles in 44.1 us.
     - high
     - Not fixed yet. The fix to try is to hold the soft-start ramp while the
       limit conducts, so that the reference cannot run ahead of VOUT.
     - Start-up at that crossing with and without a 40 Ohm load, then the
       crossings run.
   * - C2
     - The limit's own loop is underdamped. A 2 uA step into the sense node
       (VOUT at 0 V) overshoots by 47 to 54 % and rings at 15 to 40 MHz at tt,
       ss, bcs, -40 C and ff, wcs, 125 C. A short at 0.3 uF with 40 Ohm,
       ff, wcs, 125 C, rings +16.8 % and -11.7 % about 78.3 mA.
     - medium
     - Not fixed yet. The fix to try is a dominant pole in the limit's loop (a
       capacitor across the sense resistor or on out2), sized for 60 degrees.
     - The short-circuit transient at 0.3 and 2.7 uF, and a broken-loop run of
       the limit's loop gain at the corners and crossings.
   * - C3
     - At ss, bcs, -40 C the limit sits at 126.6 mA (3.6 V) and 127.2 mA (1.6 V)
       with VOUT at 0 V. Ten mismatch seeds at 3.6 V give a mean of 127.4 mA and
       a sigma of 1.52 mA (up to 129.6 mA), so the mean plus three sigma is
       131.9 mA, against 130 mA.
     - medium
     - Not fixed yet. The low side has room (72.3 mA at ff, wcs, 125 C, 1.6 V,
       VOUT 1.1 V), so the resistor can be shortened a little, or the sense and
       pull-down devices enlarged to halve the sigma.
     - The ilimit rows over the mismatch run, and both crossings at VOUT 0, 1.0
       and 1.1 V.

These held in the same runs. At 30 mA and VIN 1.6 V the sense node sits at 0.27 to
0.28 V, well under the pull-down's 0.77 to 0.83 V, so the limit does not act in
regulation, and the dropout at 30 mA did not move (164 mV at ss, -40 C with and
without the limit). The no-load ground current at tt, 3.6 V read 77.90 uA with and
without the limit (the sense device carries about 46 nA). After a short is
released, VOUT peaks at 1.273 to 1.281 V with 2.7 uF and 1.200 V with 0.3 uF. At
ff, wcs, 125 C with 2.7 uF and 40 Ohm the start-up settles in 71.0 to 73.9 us with
the limit at 76 mA, against 101.8 us without it. The inrush at ss, bcs, -40 C stays
at 126.5 mA. The reviewer did not run the dropout at tt and ff_hot, a broken-loop
run of the limit's loop, mismatch seeds at the window's low edge, or any row of
the psrr, stability, noise and load-step benches with the sense device added.

After the review, the three faults were worked on in our own decks on the
schematic, with the sense device drawn in the pass cell and idle in the product.
None is fixed. A filter before the pull-down removes C2's ringing but lets the
start-up inrush through, a fast second path bounds that, and every hold of the soft
start tried so far either cycles in dropout or with VOUT held, or leaves C1's
overshoot (design notes, "The current limit's loop" and "The soft start under the
limit"). C3 was not run again.

One observation lies outside the limit: with VOUT held at 1.176 V through 0.1 Ohm
from power-up (ff, wcs, 125 C, 1.6 V), the regulator stayed off with its gate at
VIN, with the limit and without it. It has not been looked into yet; it also means
that the limit cannot be measured with VOUT held just under 1.2 V.
