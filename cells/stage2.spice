* stage2: Kaudro's second stage, a common-source NMOS (MN3) on out1 with a diode
* load (MN4), fed by a PMOS source from the bias. out2 drives stage 3's MN5, a
* mirror of MN4 by N = 200 (about 90 to 130 in effect, with MN5's lower VDS).
* Ports: vin gnd in out2 pb gate
*   gate is the pass gate. Stage 2 draws nothing from it in this version (no
*   load-tracking part, see below); the port stays so that the driver's wiring
*   matches the plan.
*
* Sizing (architecture, Blocks: stage2; design review DR3, DR4):
*   I2 = 9 uA: MP4 = 9 units of the bias's 1 uA PMOS (4u/2u), W = 36u, same L.
*     MN4 carries I5 / N: 0.1 uA at no load, 2 to 5 uA at 30 mA over the corners,
*     so I2 is never used up and MN3 keeps 3 uA or more (A2 = gm3/gm4 >= 1 at
*     30 mA, about 60 at no load).
*   Load tracking: none. Stage 3's current at 30 mA is about 0.45 mA, set by MP3
*     and R2, so N * I2 (1.8 mA nominal) covers it with a fixed source, and the
*     local positive loop that a load-tracking I2 would close (gain N dI2/dI5)
*     does not exist: its gain is zero by construction.
*   MN3 = 40u/2u, weak inversion at 3 to 9 uA (gm/I near 20 /V): gm3 sets
*     gm2'' = N gm3 gm4 R_gate, the Miller loop's transconductance (design note 1).
*   MN4 = 1u/1u: the unit of stage 3's mirror (MN5 = 200u/1u, same L).
*   Estimated wire loads (until drawn): 20 fF on out2, 10 fF on nc1 and nc2.
*   Anti-windup clamp on out1 (design note 6): MNf, a follower from VIN, keeps out1
*     from falling more than about 0.2 V below its working level (the clamp level
*     is MNr's VGS, a replica of MN3 at about 1/400 of its current density, plus
*     MNd's VGS less MNf's). While the output is current-limited (2.7 uF charging
*     at 30 mA, ss, -40 C, 1.6 V) stage 1 wound out1 down to 0.25 V and the output
*     overshot to 1.24 V once it caught up; with the clamp the peak was 1.21 V.
*     In regulation MNf is off: under 0.2 nA into out1 (0.05 mV at the output) at
*     every corner.
*     MPc: 0.045 uA (1u/8u from pb); MNd 1u/2u; MNr 40u/2u (MN3's size);
*     MNf 1u/10u (long: weak, so the clamp sits lower and leaks less).
.subckt stage2 vin gnd in out2 pb gate
xmp4 out2 pb vin vin sg13_hv_pmos w=36u l=2u ng=2
xmn3 out2 in gnd gnd sg13_hv_nmos w=40u l=2u ng=4
xmn4 out2 out2 gnd gnd sg13_hv_nmos w=1u l=1u ng=1
cw1 out2 gnd 20f
xmpc nc1 pb vin vin sg13_hv_pmos w=1u l=8u ng=1
xmnd nc1 nc1 nc2 gnd sg13_hv_nmos w=1u l=2u ng=1
xmnr nc2 nc2 gnd gnd sg13_hv_nmos w=40u l=2u ng=4
xmnf vin nc1 in gnd sg13_hv_nmos w=1u l=10u ng=1
cw2 nc1 gnd 10f
cw3 nc2 gnd 10f
.ends stage2
