# Kaudro: design notes

These are the design failures we met while building Kaudro, each with what we saw,
its cause and its fix. Figures come from ngspice with the IHP SG13G2 models. Notes
1 to 12 come from the first cut, on the schematic with estimated wire loads; until
the bias block was drawn we ran the loop with a stand-in bias outside the
repository (an ideal 1 uA into the 4u/2u PMOS diode for pb, an ideal vcas and ss
tied high), and a note says so where a figure used it. Notes 13 onwards come from
the repairs after the review of the first cut; their figures are from the
schematic (`signoff sim ... --schematic`, or scratch decks of the same circuit
run by hand with ngspice) unless a note says "extracted". A bench named in a note
is the deck in benches/ that gave the figure, at the corner given.

## 1. Stage 2's MN3 in moderate inversion: the Miller loop's P2 too low

- Seen: outer-loop phase margin 39 deg at no load, 2.7 uF, tt (stability bench,
  stand-in bias). The Miller loop crossed at P2 = 6.3 kHz, four times lower than
  the hand estimate.
- Cause: MN3 was drawn 16u/10u, a copy of stage 1's mirror at its current density,
  so that out1 would rest where the mirror balances. At 2 to 5 uA that device is in
  moderate inversion with gm/I near 9 /V, not the 25 /V of the estimate, and
  gm2'' = N gm3 (gm4 R_gate) fell with it.
- Fix: MN3 = 40u/2u, nearer weak inversion. out1 now rests about 0.2 V below stage
  1's mirror diode; that costs about 1.5 mV of systematic output error (accuracy
  bench at tt: 1.1984 V at both loads).

## 2. MP3 as a saturated replica: too little gain at 30 mA

- Seen: PSRR at 20 kHz near 43 dB at 30 mA, 1.6 V, tt, with MP3 = 100u/0.5u
  (1/100 of the pass device) and R2 = 1 kOhm; P2 at 30 mA, 0.3 uF only 0.4 MHz
  (psrr and stability benches, stand-in bias).
- Cause: a saturated MP3 is a transconductor driven by the gate itself; the gate
  then sees 1/gm(MP3) = M/gm4 and R2 in series adds nothing small-signal, so
  gm2'' = N gm3 M; and at the switch-over loads, where M/gm4 meets R1, the gate pole
  limits N gm3 M R1 to about 4 Cout,min / (3 Cgate).
- Fix: MP3 = 200u/0.5u (1/50 of the pass device). At heavy load it is a switch in
  triode and R2 (2 kOhm) sets the gate's resistance: gm2'' = N gm3 gm4 R2, and the
  gate pole 1/(2 pi R2 Cgate) sits near 5 MHz against P2 near 1.4 MHz at 30 mA,
  0.3 uF. At light load MP3 is off and R1 alone loads the gate.

## 3. Stage 3's mirror collapses at ss, -40 C, 1.6 V: PSRR 37 dB

- Seen: PSRR at 20 kHz 37.4 dB at 30 mA, 1.6 V, ss_cold (psrr bench, stand-in bias
  with vcas = 1.05 V).
- Cause: MN5's drain sits at vcas less MN6's VGS; with the NMOS threshold near
  0.85 V at ss, -40 C, MN5 had about 0.15 V, its ratio to MN4 fell from 200 to 87,
  MN4 took 5 of stage 2's 6.5 uA and MN3 was starved (1.3 uA).
- Fix, in part: stage 2's source raised to 9 uA (I2), and vcas raised toward 0.5 V
  above the NMOS threshold (bias block; see note 10). With an ideal 1 uA pb and
  vcas = 1.25 V the psrr bench gives 50.9 dB at ss_cold, 1.6 V; with the bias as
  drawn the level of pb and vcas at ss, -40 C decides it (note 10).

## 4. Outer loop at no load, 2.7 uF: margin 46 deg at ff, 125 C

- Seen: outer-loop phase margin 46.4 deg at ff_hot, no load, 2.7 uF (stability
  bench, stand-in bias), with Cm = 50 pF and a 1.5 uA tail.
- Cause: at no load the Miller loop's P2 = gm2''/(2 pi Cout) is lowest (the pass
  device carries the divider's current alone) and sat only 2.5 times above the
  outer crossover.
- Fix at the time: Cm = 60 pF and I2 = 9 uA. Note 5 later moved the whole
  no-load balance; the binding case stays this one (note 10).

## 5. Start-up too slow: 95 to 114 us against 100 us

- Seen: settling after a 10 us supply ramp 88 to 99 us at tt and up to 114 us at
  ss_hot (startup bench, first bias, Cm = 34 pF; whole `signoff run`, first run).
- Cause: two parts. The soft start took 38 us to bring ss to VREF, and the outer
  loop, which crossed at only 6 to 9 kHz (time constant 18 to 27 us), then needed
  four time constants to come within 2%; the output lagged the ramp by the ramp
  rate times that time constant. And on a fast ramp the Miller loop (stages 2 to
  4 with out1 floating on Cm) lifted the output to one MN3 VGS (0.6 V) before
  stage 1 had headroom; the soft start then held stage 1 against it until ss
  passed fb.
- Fix: a faster outer loop at no load, where it is slowest and least stable: the
  divider draws 47 uA (gm4 at no load up 2.4 times), R1 = 40 kOhm (more gm2'' at
  no load), gm1 and Cm doubled together (16 uS, 52 pF: same crossover as 8 uS and
  26 pF, half the input noise power, the same slew rate); the outer loop now
  crosses at 9 to 14 kHz at no load. The soft-start capacitor is 3.2 pF (0.4 V in
  13 us at tt). Settling is 60 to 89 us over the corners, supplies, loads and
  capacitors of the locked rows (startup bench, bias as drawn).
- Attempts recorded: (1) Cm 34 -> 26 pF alone: faster, but no-load phase margin
  43 deg at ff_hot; (2) faster soft start alone (CSS 46 um): 84 us at ss_hot, but
  a 1.24 V overshoot at ss_cold, 1.6 V, 30 mA, 2.7 uF (note 6); (3) the present
  combination.

## 6. Overshoot after a current-limited start: out1 winds down

- Seen: peak 1.24 to 1.36 V at ss_cold, 1.6 V, 30 mA, 2.7 uF with the faster soft
  start (startup bench).
- Cause: the pass device can deliver only about 90 mA there, so the 2.7 uF charges
  slower than the ramp asks; stage 1 meanwhile pulls out1 down to ground through
  Cm (windup), and once fb reaches VREF out1 must climb 0.4 V back to MN3's
  threshold while the output keeps charging at full current.
- Fix: an anti-windup clamp on out1 in stage 2 (MNf, referenced to a replica of
  MN3, about 0.2 V below out1's working level, off in regulation). Peak 1.21 V at
  that point (startup bench, scratch run).

## 7. Slow supply ramp: the output follows VIN past 1.2 V

- Seen: on a 1 ms ramp at no load the output rose with VIN to 1.27 to 1.30 V at
  tt, ss_hot and ff_hot and stayed there (1.25 V 400 us after the ramp; startup
  bench at tramp = 1 ms, the project's own row). The divider alone discharges
  the output at 47 mV/ms.
- Cause: below about VIN = 1.3 V stage 1's tail has no headroom (VREF + the pair's
  VSG + the tail's saturation voltage). The regulator is in dropout while VIN is
  under 1.2 V, stage 1 winds out1 down, and when VIN passes 1.2 V the starved tail
  cannot bring out1 back before the output has followed VIN for another 80 mV.
- Attempts recorded: (1) an under-voltage detector in stage 1 (replica, two
  current-source inverters) pulling out1 up and ss down: the operating point no
  longer converged at most corners (gmin and source stepping failed); (2) a
  replica whose diode node drives a fourth input device: it let go as soon as the
  replica conducted, when the main tail was still starved, and the overshoot
  stayed; (3) the same with a sink of 60 % of the replica's current on that node,
  so that it lets go only once the replica's tail is nearly saturated.
- Fix: attempt 3 (stage 1, MP5, MP6, MN7, MP11, MN11, MN12, MP10). No overshoot
  on 1 ms ramps at any corner (peak 1.1963 to 1.1991 V, settled 356 to 873 us
  after the ramp's start). Cost: below the hold's threshold the output turns off,
  so the dropout at ss_cold became 157 mV (was 102 mV), within the 300 mV limit
  (dropout bench).

## 8. The .dc benches read a state that is not the circuit's

- Seen: dropout 368 mV at tt and one mismatch sample of the accuracy run at
  0.447 V at ss_cold (whole `signoff run`, second run), against 72 mV and 1.199 V
  in neighbouring runs.
- Cause: the regulator's operating point failed to converge at some points of a
  .dc sweep (gmin and source stepping), and ngspice's fallback, a 10 us transient
  from zero, ended with the soft start still charging (ss near 0.1 V): no state of
  the circuit. A .dc sweep with the ideal stand-in bias had no such point.
- Fix: the accuracy and dropout benches are slow transients (the circuit starts
  up, then VIN ramps at 4 mV/us or 0.6 mV/us), which follow the circuit itself.
  The operating points that the psrr, noise and stability benches use converge
  at every corner at 1.6, 2.2 and 3.6 V (checked without the fallback).

## 9. The bias's pb did not follow VIN: PSRR 36 to 48 dB

- Seen: PSRR at 20 kHz 47.9 dB at tt, 3.6 V and 36.4 dB at ss_cold, 1.6 V with the
  first bias, against 63.9 and 51 dB with an ideal pb; v(pb) - v(vin) moved by
  4 mV/V from DC to 20 kHz (psrr bench).
- Cause: the reference current changed 2.4 %/V with VIN (mirror VDS, and
  impact ionisation in the NMOS at pb, which carried 2.5 V), and pb's 25 to 31 fF
  to ground-referenced nodes against its 200 kOhm.
- Fix (bias block): cascodes on both mirrors of the reference, a drop device so
  that no NMOS at pb sees more than 1.5 V, and a 31 fF capacitor from vin to the
  reference's resistor that cancels pb's ripple at 20 kHz (to be re-tuned after
  extraction). pb's ripple is now -70 to -80 dB at 20 kHz and -84 to -90 dB at DC.

## 10. The bias current spreads from 0.75 to 1.47 uA over the corners

- Seen: the unit current was PTAT (a weak-inversion beta multiplier, n UT ln 8 / R):
  0.75 uA at ss, -40 C, 1.47 uA at ff, 125 C. At ss_cold it starved stage 2 (PSRR
  41.8 dB at 1.6 V); at ff_hot it raised gm1 (no-load phase margin 44.7 deg at
  2.7 uF; whole `signoff run`, second run). vcas sat only 0.34 V above the NMOS
  threshold at ss, -40 C (note 3).
- Fix (bias block): a CTAT current, MNA's VGS across a 1.09 MOhm rppd, added to
  the PTAT one in pb's diode, leaning slightly CTAT to save resistor area (4800
  um2 of rppd in all); the vcas diode lengthened to 1u/16u. Unit current 0.91 to
  1.04 uA and vcas 1.16 to 1.27 V over the corners; PSRR at 20 kHz 49.3 to 52.6 dB
  at 1.6 V; no-load phase margin 47.8 deg at ff_hot, 2.7 uF (whole `signoff run`,
  fourth run).
- Failures on the way: the CTAT branch first lacked headroom at ss, -40 C, 1.6 V
  (pb ripple -36 dB, PSRR 35 dB) until MNA went to deep weak inversion with a wider
  follower; a wider drop device put its junction capacitance on pb (ripple -65 dB
  at 1.6 V) and was put back, with the cancelling capacitor re-tuned.
- Left: the current now falls 8% at 125 C, which slows stage 1 at ss_hot: start-up
  settles in 95.9 us there against the 100 us limit (soft-start source then
  widened to 1u/4u: 99.1 -> 95.9 us).

## 11. Convergence of the operating point at ss, -40 C (and a .dc sweep)

- Seen: the stability bench's operating point failed at ss_cold (no margin printed).
- Cause: nodes held by currents of tens of nA (the bias's start-up pull-up, the
  soft start) leave the matrix nearly singular at -40 C.
- Fix: `rshunt = 1e12` in the sign-off configuration's spice options: 1.6 pA at
  1.6 V on every node, against 48 nA in the smallest branch.
- Later, a .dc sweep of VIN at 30 mA failed at single points (1.548 V at tt,
  1.73 V at ss_cold; 1.692 V with the flatter bias): below VIN = vcas + VT the
  start-up pull-up MPU1 turns off and leaves its node npu to picoampere leakage.
  Fix (bias block): MLK, a 1.4 nA sink on npu that is off while the reference is
  off. The sweep then has no such point at any corner, and the operating point
  converges without the fallback at every corner at 1.6, 2.2 and 3.6 V.

## 12. Bench defects found by the known-answer tests

- The stability deck divided by the current into the loop side, which is zero for
  a unilateral break: the return ratio is now written without that division.
- The load-step and power-cycle decks measured in fixed windows, not in windows
  that follow their step parameters: now they do.
- The dropout deck printed vout_head_v only when it found the 2% point; it is now
  printed in every case, and a sweep that never falls 2% prints a note and no
  vdo_mv.

## 13. Start-up kick: the pass device turned fully on before the soft start

- Seen: 0.64 A from VIN at tt, 3.6 V, 2.7 uF (startup bench, iin_peak_ma), and
  about 0.2 A even with 0.3 uF; the output jumped to 0.45 V before ss moved.
- Cause: when the bias starts, stage 2's source I2 is live at once, but out1 is
  still at 0 V. Cm starts uncharged and stage 1 is balanced (ss = fb = 0 V), so
  nothing lifts out1 to MN3's VGS. MN3 is off, all of I2 goes into MN4, MN5 pulls
  1.8 mA from the gate and the pass device carries VSG = VIN.
- Attempts recorded: (1) an NMOS on out2 driven by the start-up node nst: nst sits
  near 0.7 V and falls as soon as the VIN ramp ends, before out1 is up (1.0 A);
  (2) a timed hold with a current pushed into out1: too little at hot corners,
  overshoot at cold ones, and an NMOS switch that cannot pass 0.8 V at VIN = 1.6 V
  (0.2 to 0.4 A kicks at 1.6 V; also found by the review of the changed plan);
  (3) the present circuit.
- Fix: a hold from the bias block, high from the reference's start until a small
  MIM capacitor (dly) charged from pb passes an NMOS threshold (1.6 to 2.6 us). While
  it is high, stage 3 is off (MNH on out2), ss is held at 0 V, and out1 is driven
  to MN3's VGS at about 20 uA: 60 uA from a PMOS mirror on VIN (its input switched
  at ground) into out1, against a replica three MN3 units wide whose source is
  switched to ground. Every switch has its source at ground or VIN. Peak input
  current 137 mA at worst, all of it from the soft start into 2.7 uF.

## 14. No input range at 0 V: the output waited for ss

- Seen: at ss_hot, 1.6 V, the output stayed at 0 V for 13 to 17 us after the soft
  start began, and start-up settling went to 100 to 104 us (limit 100).
- Cause: with fb and ss near 0 V the tail sits one pair VSG above ground (about
  0.85 V), while the 4u/10u mirror's VGS at 125 C, ss is 0.8 to 0.96 V. The fb
  device ran in triode and stage 1 had no gain until ss neared 0.3 V.
- Fix: the mirror widened to 32u/10u (its VGS 100 to 150 mV lower). The dead time
  fell to a few microseconds, and the larger mirror also helps stage 1's offset.

## 15. Inrush and settling bind each other through the slew rate

- Seen: with the kick gone, peak input current 157 to 161 mA at tt and ff_hot with
  2.7 uF and 30 mA, almost independent of the soft-start capacitor (3.2 -> 3.9 pF:
  161 -> 158 mA).
- Cause: the output follows the soft start at stage 1's slew rate, I_tail / Cm,
  so the current into 2.7 uF is Cout I_tail / Cm. The slow corner's settling
  depends on the same ratio and on the outer loop's time constant Cm / (beta gm1).
- Attempts recorded: (1) a larger soft-start capacitor: no effect on the peak;
  (2) Cm 52 -> 56 pF: 152.5 mA; (3) Cm 59 pF, then 62 pF for the phase margin over
  mismatch (note 19): 137.5 mA, with settling 97.9 us at ss_hot, 1.6 V, 0.3 uF,
  30 mA (limit 100).
- Left: at the crossings the corner spread of I_tail / Cm (bias current against
  MIM capacitance) is wider than the window between the two limits: 199 mA at
  ss, bcs, -40 C and 99.6 us at ff, wcs, 125 C on the earlier sizing. Breaking the
  tie takes a start-up current limit or a loop sped up only during the soft start;
  both are listed as open.

## 16. A supply step re-armed the start-up

- Seen: VIN 1.6 -> 3.6 V in 1 us at tt, 30 mA, 0.3 uF: nst rose to 0.9 V through
  its 0.49 pF from VIN, the soft-start capacitor was emptied and the output went
  to 1.41 V before restarting (linestep bench).
- Cause: once the reference runs, only MDET (about 0.2 uA) holds nst low, and the
  edge couples about 1 uA into it.
- Fix: MNL, an NMOS from nst to ground gated by vcas, which is 1.2 V while the
  reference runs (2.5 to 6 uA of pull-down). Line steps now keep the output
  within 1.19 to 1.21 V at every corner, load and capacitor.

## 17. Load release: stage 1 winds up behind an off pass device

- Seen: a 0 -> 30 mA step 200 us after a 30 -> 0 mA release drooped 161 to
  236 mV (loadrelease bench), against 25 mV from a settled state.
- Cause: after the release the output sits a few mV high and only the divider
  discharges it; stage 1 integrates that error into out1 for the whole 200 us.
- Fix: a discharge on VOUT that acts only while the pass device is off. A
  detector in stage 2 (an NMOS sized as MN4 against 11 nA from pb) raises off when
  MN4 carries under about 10 nA; off switches about 4 mA through 300 Ohm in the
  divider block. The first detector level, two NMOS diodes, gave only 0.84 V at
  ff_hot and the sink drew 74 uA; one PMOS diode to vcas gives a full drive.
  Second-step droop now 19 to 32 mV; the output dips to 1.179 V at worst after a
  release.

## 18. Operating points at ss, -40 C with the new start-up nodes

- Seen: the stability bench printed no margin at ss_cold, 100 uA (its operating
  point fell back to a transient from zero and landed at -0.42 V), and 9 to 17 of
  30 mismatch samples failed there.
- Cause: gmin and source stepping both failed. Removing the precharge, the hold
  or the discharge each let it converge, and two fixes that each converged alone
  failed together: Newton's path is fragile, not a second state. The first clamps
  of hold, dly and off were stacks of three NMOS diodes whose inner nodes float
  when the node is low.
- Fix: each clamp is one diode-connected PMOS to vcas (no floating node), and the
  small-signal benches retry the operating point with weaker shunts (rshunt
  1e10, then 1e11) before they give up; a figure is still printed only from an
  operating point within 1.2 V +- 2%.

## 19. Stage 2's gain and the phase margin over mismatch

- Seen: over 30 mismatch samples, A2 at 30 mA fell to 1.94 at ss_cold (opt bench,
  now measured as the AC ratio v(out2)/v(out1), which also reads an extracted
  driver), and the no-load, 2.7 uF phase margin to 43.7 to 44.9 deg at ff_hot.
- Cause: N spreads with MN4's mismatch (sigma 26% at no load, where MN4 carries
  0.16 uA), and A2 at 30 mA was barely above 2 with I2 = 9 units. A larger MN4
  unit with MN5 at 400u (N kept) cut the spread to 18% but dropped A2 to 1.15 to
  1.82 and cost 4 to 5 deg of the Miller margin at 30 mA.
- Fix: I2 = 11 units and the divider at 40 uA (units 4.2 -> 5 kOhm), which pays
  for it; Cm 62 pF for the no-load margin. A2 at 30 mA 2.5 at worst over 30
  samples; the no-load margin 46.0 deg at worst over mismatch at ff_hot.

## 20. Dropout exit: the output overshoots by the depth of the windup

- Seen: at 30 mA, VIN 1.22 V (deep dropout) back to 1.8 V in 1 us: peak 1.49 V at
  ff_hot and 1.46 V at ss_hot (dropexit bench).
- Cause: in dropout stage 1 winds out1 down to the anti-windup clamp and the gate
  sits at its floor. On the exit the pass device leaves triode with VSG = 1.7 V and
  carries about 260 mA, so the output rises at 0.23 V/us until out1 is back.
- Attempts recorded: (1) a comparator (fb against VREF, 1.25:1 pair) that pulls out2
  down: 1.36 V, the output then hovering near 1.33 V while out1 recovered; (2) the
  comparator also enabling out1's precharge, so the windup is removed in about
  0.3 us: 1.316 V with Cm = 59 pF; its first mirror rested at 0.17 V in regulation
  and leaked into out2 at 125 C (phase margin 46.9 -> 43.7 deg), so the mirror now
  runs in weak inversion (rests near 55 mV); (3) with Cm = 62 pF and the output
  device resized: 1.3202 V. Two PMOS diodes clamping the pass device's VSG did
  nothing (1.49 V): even at constant VSG the current jumps as the device leaves
  triode.
- Left: 1.3202 V at ff_hot on the schematic and 1.3435 V with the driver extracted
  (CI run of 2026-12-24), against 1.32 V; the comparator's trip point (19 to 28
  mV above VREF at fb) cannot come lower without it taking part in regulation.

## 21. Devices with VIN across them

- Seen: soa_vds_loadstep 3.6008 V at ss_cold, 3.6 V: the detector's pull-up had its
  source on VIN and its drain at ground, 0.8 mV below in a transient.
- Fix: a PMOS in series with its gate on ground, as in the soft start's source,
  on the detector's and the hold's pull-ups. The worst is now the pass device
  itself at start-up (3.59994 V).

## 22. Operating points lost over mismatch with the driver extracted

- Seen: at ss_cold, 2 or 3 of 30 mismatch samples gave no figure in opt and
  stability. In opt, the 30 mA operating point failed outright ("Transient op
  failed, timestep too small"), which voids the run. In stability at no load, the
  fallback transient ended after 10 us with the soft start still charging, so the
  outer loop's gain never reached 1.
- Cause: the benches' load was an ideal 30 mA sink, which drags an unpowered
  output negative, so neither source stepping nor the fallback transient has a
  path up from 0 V. ngspice's fallback transient lasts 10 us, a tenth of the
  start-up.
- Fix: the small-signal benches draw iload only once the output is above 0.1 V
  (a B source, the same form as the dropout bench's; at 1.2 V it is exactly iload
  with no conductance), and their fallback transient (`optran`) runs for 500 us,
  a whole start-up. All 30 samples at ss_cold give figures: A2 at 30 mA 2.31 at
  worst, phase margin 54.6 deg at no load with 2.7 uF and 70.4 deg at 30 mA with
  0.3 uF (signoff sim, driver extracted).
- Left: signoff still notes that some stability and opt runs took their operating
  point from the fallback. Such a run prints its figures only when the output sits
  within 2% of 1.2 V, and the fallback is now a whole start-up.

## 23. The model's supply paths: a plain conductance and capacitance missed by 3.8 dB

- Seen: with each supply path into out1, out2 and the gate as G + sC, the model's
  PSRR at 20 kHz missed the transistors' by 3.76 dB at ff_hot, 3.6 V (model bench).
- Cause: VIN reaches out1 through the bias with a lead-lag, a zero near 400 Hz and
  a pole near 3 kHz, which G + sC cannot follow.
- Fix: each path is a constant, a capacitance and three high-pass terms, fitted
  from 10 Hz to 10 MHz. The first fits paired near-equal time constants with large
  opposite coefficients that cancelled, so every corner frequency is now kept inside
  the band and at least three times from the next.

## 24. OpenVAF dropped terms of a long contribution

- Seen: the compiled model's PSRR was 59 dB where its own equations in numpy gave
  52 dB at 1.6 V and 63 dB at 3.6 V.
- Cause: a single contribution into the gate that summed every supply term lost some
  of them in the compiled model.
- Fix: every supply term is its own contribution. A pytest compares the compiled
  model with the equations in numpy; it also caught a gate-capacitance formula that
  differed between the .va file and fit.py.

## 25. Stage 1's gm without its pole: the model's margin 8 deg high

- Seen: the model's phase margin at 30 mA, 0.3 uF was 72.9 deg against the
  transistors' 65.1 deg at tt.
- Cause: gm1 has a pole near 3.6 MHz (15 deg at 1 MHz), from the input pair's
  own nodes.
- Fix: gm1 drives out1 through a fitted first-order lag (tau1). The model now gives
  65.9 deg.

## 26. The model's block benches: the loop-closing inductor and the noise plots

- Seen: Cm came out wrong from the driver bench, and the noise analysis in the
  long deck was skipped or read from the wrong plot.
- Cause: at 10 Hz a 1 MH inductor that closes the loop at DC carried more current
  than Cm. ngspice numbers noise plots across the whole run and skips `.noise`
  unless every vector is saved.
- Fix: a 1 GH inductor; `save all` before the noise analysis, and its plot found by
  `setplot previous`.

## 27. The flag's tap switches chattered and added offset

- Seen: the first comparator chose pgfb or a rising-side tap with CMOS switches at
  its inputs; near the threshold the flag toggled on a slow VOUT ramp (pgthresh,
  tt). Moving the choice to switches in the pair's sources stopped the chatter but
  added offset and a slow node at the tail.
- Cause: the switches' charge landed on high-impedance taps of a 40 uA divider
  exactly when the latch flipped, and a source switch's resistance carries the
  pair's current.
- Fix: no switch in the signal path. One PMOS on each tap against the VREF device,
  all on one tail; the latch at the outputs decides which tap's output may pull its
  good node down.

## 28. The supply comparator lagged a 1 us VIN fall

- Seen: with the supply divider of rhigh alone, pgok let go more than 2 us after the
  start of a 1 us fall of VIN to 1.3 V (pgthresh).
- Cause: the string's megohms against its own and the input device's capacitance
  delay vtap by microseconds.
- Fix: capacitors in the same ratio across the string, large against its own (the
  top one 12 % larger for the string's capacitance to ground). At worst the flag now
  falls 1.85 us after the start of the fall (ff_hot, over the mismatch run).

## 29. The level shift let go slowly, and raced the supply at power-up

- Seen: pgok stayed high well after the latch had flipped to not good; on a fast
  supply ramp pgok pulsed high before the bias ran (pgthresh, tt).
- Cause: goodlow discharged through its diode alone; and before pb and vok were
  defined, the level shift's NMOS was driven by whatever goodlow held.
- Fix: goodlow pulled down directly by outf as well as by notgood, and the level
  shift's current path enabled only by vok, which starts low.

## 30. The latch could wake good

- Seen: with VOUT held at 1.09 V, between the thresholds, VIN dropped to 1.3 V for
  10 us and returned: the flag came back high although VOUT had not passed the
  rising threshold since (pgthresh, tt: pg_wake = 1).
- Cause: the latch's state is held in node voltages that a short sag does not
  clear; vok forced pgok low, but not the latch.
- Fix: a wake reset, vok inverted, pulls the latch's good node low while the supply
  is low (pgthresh, every corner over the mismatch run: pg_wake = 0). The planted
  fault pg_wake_reset leaves it out.

## 31. d_cosim: one analysis a deck

- Seen: a deck with `op` before `tran` hung in the transient with the Icarus
  logic.
- Cause: after the first analysis the d_cosim instance has lost its ports, and
  the simulator cannot be restarted.
- Fix: one analysis a deck; the start-up deck passes its run length to the control
  block with `.csparam`.

## 32. The logic's clock sets the run time of the whole-circuit benches

- Seen: the regulate bench at tt took 53.8 s with the logic and its clock, 16.9 s
  with the logic and no clock edges, and 32 s without the logic but with the clock
  (10469 against 2229 time points in 300 us).
- Cause: each 1 ns edge of the 1 MHz clock is a breakpoint, and the step size
  has to build up again after each one.
- Fix: none: the benches keep the clock the plan gives them (1 MHz, 1 ns edges,
  100 Ohm). The cost is in the CI time.

## 33. The stock flow's traps for a 33-cell block

- Seen: the flow stopped at PDN-0185; the port delays, placed against the clock
  tree, were lost after clock-tree synthesis; the detailed router left violations
  where fill went in after it; and the set_load of the SDC was lost in OpenSTA.
- Cause: the platform's TopMetal straps do not fit a core 53 um wide; the flow
  unsets SDC_FILE before CTS; fill placed after routing meets routed wires; and
  the SDC's set_load counts only once the parasitics it adds to have been read.
- Fix (flow/config.mk and flow/sta.tcl): a core of 60 by 57 um; the SDC under a
  name of our own, read again once the tree exists, with timing repaired after
  that; fill (without decaps) ahead of the detailed router; in OpenSTA the SDC
  after the first read of the parasitics, which are then read once more. Tracks
  follow the cells' own grid (0.48 by 3.78 um), which the platform's pitches miss.

## 34. The start-up's safe-operating-area file outgrew the machine

- Seen: with the logic in the start-up bench, each run's ASCII raw file for the
  safe-operating-area check grew to 2.1 GB (2035 vectors, 45546 points for a 1 ms
  ramp at tt), and benches/soa.py, reading it whole, was killed for lack of memory
  with eight runs at a time.
- Cause: the clock's edges multiply the time points ("The logic's clock sets the run time of the whole-circuit benches"), and `save all` keeps
  the kit models' seven internal nodes a device, 1775 of the 2035 vectors.
- Fix: the benches write the file in binary (a third of the size); soa.py maps its
  values from disk and judges them in blocks of points, and removes the file once
  judged.

## 35. d_cosim: time reversals under a finer precision than the bridges' delay

- Seen: the pgsag runs at ss_cold and ss_hot printed "Error: time reversal" from
  the Icarus shim, 0.8 to 0.9 ns back, at the VIN fall and at pgok's fall, and the
  runs were void.
- Cause: the adc_bridge's 1 ns delay puts each input event up to 1 ns ahead of the
  analog point that produced it; when the analog solver then rejects a step, it
  goes back behind the time the logic has reached. The shim reports any step back
  larger than the simulation's precision, which was 1 ps.
- Fix: rtl/pgood.sv in whole nanoseconds (`timescale 1ns / 1ns`), the resolution
  of the bridges themselves. pgsag at the four corners then ran without a reversal
  and met its rows.

## 36. The logic's clock put CI at an hour and a half

- Seen: the whole CI run with the flag took 96 minutes (5744 s) against 22 before
  it; the startup bench's 48 runs took 190 minutes between them, eight at a time
  (about 420 s for each 1 ms ramp, 130 s for the others).
- Cause: the analog clock's 1 ns edges ("The logic's clock sets the run time of the whole-circuit benches"). One start-up run (tt, 0.3 uF,
  30 mA, 1.6 V), alone on the machine: 66.9 s with the clock, 15.3 s with the logic
  and no clock edges. A run with the logic also keeps a second core busy (the
  shim's thread), so the start-up runs slowed the benches beside them.
- Fix: the startup, regulate and pgsag benches take the clock from a digital
  oscillator (d_osc, 1 MHz, 1 ns rise and fall delays, first rise at 0.5 us)
  straight into the logic instead of bridging an analog one. The same run took
  13.8 to 17.5 s, with the settling time within 0.07 us and pg's rise on the same
  clock edge (73.502 against 73.504 us).

## 37. Magic has no ESD devices

- Seen: signoff's extraction of the pass cell stopped at its diodevdd_2kv and
  diodevss_2kv and asked for the project's own netlist.
- Cause: Magic's IHP technology knows no ESD device and sees the diodes' layers as
  wiring; the kit's KLayout LVS deck, which signoff uses for this cell, knows them.
- Fix: layout/pass_extract.py runs Magic on the flattened cell for the transistors and
  the wiring capacitance, and adds the two diodes on the nets that the LVS matches
  them to. signoff's pex check compares its capacitance with Magic's.

## 38. The pass device's first drawing

- Seen: the first DRC run failed Slt.c on TopMetal1 and TopMetal2 (40 um spines),
  M3.b at a strap that met an octagonal pad on its bevel, TV2.a and TV2.b where two
  TopVia2 grids overlapped over the ESD diodes, and Pad.fR at the spines' exits; LVS
  found VIN shorted to GND.
- Cause: metal wider than 30 um needs slits; a strap must leave a pad on a flat side;
  the diodes' PAD stacks and VOUT's spine each drew their own TopVia2; and
  diodevss_2kv has its rings the other way round from diodevdd_2kv (its outer ring is
  the n-well tie on VDD), so one Metal1 bridge to the p+ ring joined VIN to GND.
- Fix: 29 um spines on TopMetal1 and TopMetal2 (1.4 mV at 30 mA and 125 C from each
  pad to the farthest finger, the script's figure), straps on the pads' flat sides,
  the diodes' stacks stopped at TopMetal1 under the spine's cuts, and each diode's
  rings wired by its own pins.

## 39. The extracted pass device read 3.6 V of VGS

- Seen: with the pass device extracted, soa_vgs_startup read 3.599 V at ss_hot,
  3.6 V (limit 3.3 V), on xpass.x0; the schematic's device read 0 V at the same
  time.
- Cause: Magic names a finger's drain and source as it finds them, and 25 of the
  50 fingers came out with their source on VOUT, so benches/soa.py took the gate
  against VOUT, which is the drain. The driver's extraction had done the same: the
  2.85 V of the last run at ss_hot was MPQ2's gate against out1, its drain.
- Fix: soa.py takes VGS from the source as the device sees it, the higher of drain
  and source for a PMOS and the lower for an NMOS, so that a figure no longer
  depends on how an extraction names the two. soa_vgs_startup at ss_hot became
  2.42 V (xbias.xmni). The row bounds VGS as the plan states it; the voltage from
  gate to drain, which reaches VIN across the pass device at the start of a
  start-up, is not judged by it, on the schematic as before.

## 40. The digital clock reopened the time reversals

- Seen: in the CI run at commit 135b947, one start-up run of 48 (ss_cold, no load,
  1 ms ramp to 3.6 V) stopped at "time reversal (0.0004345->0.0004339582642) in
  Icarus Shim VPI", 0.54 us back.
- Cause: the digital clock's edges are events of their own, so the logic ran to a
  clock edge at the end of an analog step of up to 700 ns, which was then rejected.
  With the analog clock every step near an edge was under a nanosecond, inside the
  logic's 1 ns precision ("d_cosim: time reversals under a finer precision than the bridges' delay").
- Fix: the whole-circuit benches with the logic cap the analog step at 100 ns, and
  rtl/pgood.sv runs at 100 ns precision (`timescale 1us / 100ns), so a rejected step
  is never a reversal larger than the precision. The start-up at ss_cold then ran
  all 12 of its runs, the failing one included, in 4.2 minutes beside a CI run.

## 41. ngspice's notes inside an echoed line

- Seen: in the same CI run the model bench at ss_hot stopped at "garbled line in
  the log: 'point 1_5Note: Starting dynamic gmin stepping'".
- Cause: model/fit.py sent ngspice's stdout and stderr into one file; the notes
  come on stderr, unbuffered, and one landed between an echo's first word and its
  numbers.
- Fix: fit.py keeps stderr in a file of its own (NAME.err), reads the figures from
  stdout alone and looks for errors in both.

## 42. The current limit's resistor

- Seen: in the first cut of the current limit (a 10 um sense PMOS into a resistor,
  an NMOS on out2 that turns on at its threshold), an rhigh of 6.5 kOhm gave 80 to
  164 mA over the four locked corners, VIN 1.6 and 3.6 V and VOUT held at 0 and
  1.0 V, against a window of 65 to 130 mA (schematic, our own decks).
- Cause: rhigh's spread (1020 to 1700 Ohm/sq over the corners) and its -2300 ppm/K
  move it twice as far as the NMOS threshold moves, so at ff, bcs, 125 C the
  resistor fell further than the threshold and the limit rose to 164 mA.
- Fix: an rppd of about 7.6 kOhm (234 to 286 Ohm/sq, +170 ppm/K): 86.7 to 104 mA
  over the same runs. The cut is not in the product yet; its review found three
  faults (design review, "Review of the current limit's first cut").

## 43. A planted fault's patch on an older loop

- Seen: CI on the drawn pass device stopped at the faults: the patch that puts Cm's
  lower plate on VIN failed to apply to cells/kaudro_loop.spice ("1 out of 1 hunk
  FAILED"), and the pass device's own sign-off never ran.
- Cause: the patch's context still held the loop's lines from before the flag
  (no dvdd, pgok) and before the pass device took its gnd port; patch's fuzz had
  carried the first change, not the second.
- Fix: both loop-level patches written again against the present files; each now
  applies with no fuzz (patch --dry-run -F0).

## 44. The current limit's loop

- Seen: the first cut of the limit (sense resistor straight onto the pull-down's
  gate) was broken at that gate with VOUT shorted through 0.1 Ohm. At ff, wcs,
  125 C and VIN 1.6 V its loop gain is 29 dB, flat to 1 MHz, and it crosses at
  23 MHz with 25 degrees of phase margin. A short at 0.3 uF rings 17 % above the
  limit for about 100 ns (schematic, our own decks).
- Cause: two poles sit together near 5 MHz, one at out2 and one at the gate, where
  MP3 and R2 load it at heavy current. The sense node's own pole is far above.
- Tried: a resistor under the pull-down lowers the gain. With 100 kOhm the margin is
  47 to 65 degrees at VIN 3.6 V over the four locked corners and two crossings, but
  the limit then follows the pull-down's current and spreads 1.5 to 1 (146 to 217 mA
  with the first cut's resistor). A filter of 1 MOhm (rhigh) and 4.4 pF (MIM) before
  the pull-down gives 64 to 87 degrees at all six corners, VIN 1.6 and 3.6 V, VOUT at
  0 and 1.0 V, for a limit of 74 to 127 mA, and a short settles with no ringing. Its
  4 us lag lets the start-up at ss, bcs, -40 C with 2.7 uF reach 183 mA, and the
  input current runs far above the limit for about 1 us when a short is applied. A
  second, unfiltered pull-down of 4u/1u with 30 kOhm under it, for surges only,
  brings that start-up to 144 to 147 mA.
- Fix: none in the product yet. The filtered pull-down with the fast path is the
  candidate. It still needs its soft-start hold (below, "The soft start under the limit") and its spread over the
  mismatch run.

## 45. The soft start under the limit

- Seen: with the limit acting at start-up (ss, bcs, -40 C, 2.7 uF, no load), the
  soft start runs ahead of VOUT. VOUT overshoots when the limit lets go, the release
  detector turns the pass device off, and the run settles at 160.9 us (design
  review, "Review of the current limit's first cut", C1).
- Tried: an NMOS that discharges ss from the filtered sense node settles that run in
  53.8 us. In deep dropout at 30 mA (VIN 1.22 V, ff, bcs, 125 C), however, the sense
  device is saturated while the pass device is in triode, so it reads about 2.7
  times its share and the sense node sits at 0.5 to 0.63 V. The hold then discharges
  ss and VOUT cycles between 1.06 and 1.14 V. Holding the sense drain near VOUT with
  a replica cascode stopped that false reading, but with VOUT held at 1.0 V from
  power-up the discharge made the current cycle between 0 and 75 mA. Stopping the
  ramp instead (the soft start's charging device turned off while the limit acts)
  cannot cycle, but at that crossing ss has passed VREF before the limit acts, out1
  winds up, VOUT reaches 1.25 V and the run settles at 142.4 us.
- Without any hold, the filtered limit brings the dropout exit at ff, bcs, 125 C to
  1.291 V (1.344 V without a limit), although the limit's loop oscillates for about
  4 us at the exit.
- Fix: none yet. While the limit acts, ss must follow fb without being pulled below
  it when VOUT cannot move. The other way is to let the limit act on out1, so that
  nothing winds up. That changes the plan and needs a design review first.

## 46. The sense device's port in the model's own decks

- Seen: the first CI run with the sense device in the pass cell stopped the model
  bench at every corner: "incomplete or empty netlist" in fit.py's deck of the pass
  device alone.
- Cause: that deck instantiates the pass cell three times with its old four ports;
  only the loop decks had been given the fifth.
- Fix: the sense drain is tied to VIN there as well (no current flows in it), and
  the model bench was run at tt through signoff sim before CI (0.361 dB).
