# Kaudro: design notes

Each design failure met while building Kaudro, with its cause and its fix. Figures
come from ngspice runs on the schematic (IHP SG13G2 models), first with a stand-in
bias (an ideal 1 uA into the PMOS diode, an ideal vcas) until the bias block was
drawn; the run is named with each figure. Nothing here comes from an extracted
layout yet.

## 1. Stage 2's MN3 in moderate inversion: the Miller loop's P2 too low

- Seen: phase margin of the outer loop 39 deg at no load, 2.7 uF, tt (stability
  bench, stand-in bias). The Miller loop crossed at P2 = 6.3 kHz, four times lower
  than the hand estimate.
- Cause: MN3 was drawn 16u/10u, a copy of stage 1's mirror at its current density,
  so that out1 would rest where the mirror balances. At 2 to 5 uA that device is in
  moderate inversion with gm/I near 9 /V, not the 25 /V of the estimate, and
  gm2'' = N gm3 (gm4 R_gate) fell with it.
- Fix: MN3 = 40u/2u, in weak inversion (gm/I near 20 /V). out1 now rests about
  0.25 V below stage 1's mirror diode; with stage 1's gain near 500 this costs
  about 0.5 mV of systematic offset at fb (1.5 mV at the output, inside the 2 mV
  budget of the architecture's output-error budget).

## 2. MP3 as a saturated replica: too little gain at 30 mA

- Seen: PSRR at 20 kHz near 43 dB at 30 mA, 1.6 V, tt, with MP3 = 100u/0.5u
  (1/100 of the pass device) and R2 = 1 kOhm; P2 at 30 mA, 0.3 uF only 0.4 MHz.
- Cause: a saturated MP3 is a transconductor driven by the gate itself; the gate
  then sees 1/gm(MP3) = M/gm4 and R2 in series adds nothing small-signal.
  gm2'' = N gm3 M, and the switch-over loads (where M/gm4 meets R1) limit
  N gm3 M R1 to about 4 Cout,min / (3 Cgate) before the gate pole falls below
  3 P2.
- Fix: MP3 = 200u/0.5u (1/50 of the pass device). At heavy load it is a switch in
  triode and R2 (2 kOhm) sets the gate's resistance: gm2'' = N gm3 gm4 R2 and the
  gate pole is 1/(2 pi R2 Cgate), about 5 MHz against P2 near 1.4 MHz at 30 mA,
  0.3 uF. At light load it is off and R1 (50 kOhm) alone loads the gate.

## 3. Stage 3's mirror collapses at ss, -40 C, 1.6 V: PSRR 37 dB

- Seen: PSRR at 20 kHz 37.4 dB at 30 mA, 1.6 V, ss_cold (psrr bench, stand-in
  bias with vcas = 1.05 V).
- Cause: MN5's drain sits at vcas less MN6's VGS; with the NMOS threshold near
  0.85 V at ss, -40 C, MN5 had about 0.15 V and its ratio to MN4 fell from 200 to
  87, so MN4 took 5 of stage 2's 6.5 uA and MN3 was starved (1.3 uA).
- Fix: vcas tracks the NMOS threshold about 0.5 V above it (bias block), and
  stage 2's source is 9 uA (I2). PSRR at 1.6 V is then 49.6 dB (ss_cold),
  49.7 dB (ss_hot), 51.2 dB (tt), with the stand-in bias.

## 4. Outer loop at no load, 2.7 uF: margin 46 deg at ff, 125 C

- Seen: outer-loop phase margin 46.4 deg at ff_hot, no load, 2.7 uF (stability
  bench, stand-in bias), Cm = 50 pF.
- Cause: at no load the Miller loop's P2 = gm2''/(2 pi Cout) is lowest (the pass
  device carries the divider's 20 uA alone) and sits only 2.5 times above the
  outer crossover.
- Fix: Cm = 60 pF (200 um square) and I2 = 9 uA (which raises gm2'' at no load):
  51.4 deg at ff_hot, 59.8 deg at ss_hot, 64.6 deg at tt.
