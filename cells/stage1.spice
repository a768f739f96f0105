* stage1: Kaudro's input stage, a PMOS differential pair with an NMOS mirror.
* Ports: vin gnd inp inn ss out1 pb
*   inp: the reference (VREF), inn: the feedback (fb), on the mirror's diode side, so
*   stage 1 is non-inverting from fb to out1. ss: the soft-start ramp, a third input
*   beside inp; the lower of inp and ss takes the pair's current, so the output
*   follows the ramp until ss passes VREF, after which that device is off.
*
* Sizing (architecture, Blocks: stage1; Budgets):
*   Tail 1.5 uA (1.5 units of the bias block's 1 uA PMOS, W/L = 4u/2u): the pair's
*   gm1 must stay small, because the outer crossover f_c = gm1 / (3 * 2 pi * Cm) has
*   to sit below the Miller loop's P2 at no load and 2.7 uF (design review DR1).
*   Input devices W/L = 8u/5u (40 um2 each, offset), in strong inversion at 0.75 uA:
*   gm1 about 8 uS, which sets the thermal noise near 70 nV/rtHz at the input.
*   The pair's n-well is tied to its common source, so its VSG carries no body
*   effect and the tail stays saturated at VIN = 1.6 V, ss, -40 C.
*   Mirror W/L = 2u/10u: long L, overdrive near 0.25 V, so its gm (about 5 uS) adds
*   little noise and its offset weighs less than the pair's.
*   Estimated wire loads (until drawn): 10 fF on tail and mirror gate, 20 fF on out1.
.subckt stage1 vin gnd inp inn ss out1 pb
* tail: 1.5 x the bias unit (4u/2u carries 1 uA)
xmp0 tail pb vin vin sg13_hv_pmos w=12u l=2u ng=2
* input pair, common n-well on the tail
xmp1 d1 inn tail tail sg13_hv_pmos w=16u l=5u ng=4
xmp2 out1 inp tail tail sg13_hv_pmos w=16u l=5u ng=4
* soft-start device beside inp, same size so that ss = VREF splits evenly
xmp3 out1 ss tail tail sg13_hv_pmos w=16u l=5u ng=4
* NMOS mirror, diode on the fb side
xmn1 d1 d1 gnd gnd sg13_hv_nmos w=4u l=10u ng=2
xmn2 out1 d1 gnd gnd sg13_hv_nmos w=4u l=10u ng=2
* estimated wire loads
cw1 tail gnd 10f
cw2 d1 gnd 10f
cw3 out1 gnd 20f
.ends stage1
