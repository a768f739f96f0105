* stage1: Kaudro's input stage, a PMOS differential pair with an NMOS mirror.
* Ports: vin gnd inp inn ss out1 pb
*   inp: the reference (VREF), inn: the feedback (fb), on the mirror's diode side, so
*   stage 1 is non-inverting from fb to out1. ss: the soft-start ramp, a third input
*   beside inp; the lowest of inp and ss takes the pair's current, so the output
*   follows the ramp until ss passes VREF, after which that device is off.
*
* Sizing (architecture, Blocks: stage1; Budgets):
*   Tail 3 uA (MP0, three units of the bias block's 1 uA PMOS, 4u/2u each).
*   Input devices W/L = 16u/5u (80 um2 each: offset), overdrive near 0.19 V at
*   1.5 uA: gm1 about 16 uS, thermal noise near 50 nV/rtHz at the input. The
*   outer crossover f_c = gm1 / (3 * 2 pi * Cm) stays near 10 kHz with Cm = 52 pF
*   (driver), below the Miller loop's P2 at no load and 2.7 uF (design review DR1),
*   and the slew rate I_tail / Cm (58 mV/us) is that of a 1.5 uA, 26 pF design:
*   doubling gm1 and Cm together halved the input noise power (design note 5).
*   The pair's n-well is tied to its common source, so its VSG carries no body
*   effect and the tail keeps its headroom at VIN = 1.6 V, ss, -40 C.
*   Mirror W/L = 4u/10u: long L, overdrive near 0.25 V, so its gm (about 10 uS)
*   and flicker noise weigh less than the pair's.
*   Headroom hold (design note 7): below about 1.3 V of VIN the tail has no
*   headroom and the loop cannot pull out1 back up, so on a slow supply ramp the
*   output followed VIN past 1.2 V. A replica of the VREF half (MP5 and MP6, at the
*   pair's current density) feeds na; MN12 sinks 60 % of the replica's full current
*   there, so na stays at ground until the replica's tail is nearly saturated, then
*   rises to MN7's VGS (about 1 V, long L). MP10, a fourth input beside inp, has
*   its gate on na: while na is low it takes the tail current and holds out1 high
*   (pass off); once na is up it is off (its VSG is 0.6 V below the VREF device's).
*   Estimated wire loads (until drawn): 10 fF on tail and mirror gate, 20 fF on out1.
.subckt stage1 vin gnd inp inn ss out1 pb
* tail: three bias units
xmp0 tail pb vin vin sg13_hv_pmos w=12u l=2u ng=2
* input pair, common n-well on the tail
xmp1 d1 inn tail tail sg13_hv_pmos w=16u l=5u ng=4
xmp2 out1 inp tail tail sg13_hv_pmos w=16u l=5u ng=4
* soft-start device beside inp, same size so that ss = VREF splits evenly
xmp3 out1 ss tail tail sg13_hv_pmos w=16u l=5u ng=4
* NMOS mirror, diode on the fb side
xmn1 d1 d1 gnd gnd sg13_hv_nmos w=4u l=10u ng=2
xmn2 out1 d1 gnd gnd sg13_hv_nmos w=4u l=10u ng=2
* headroom hold: replica tail (0.5 uA, half a unit) and replica input device at
* the pair's current density (4u/5u at 0.5 uA against 16u/5u at 1.5 uA)
xmp5 tr pb vin vin sg13_hv_pmos w=2u l=2u ng=1
xmp6 na inp tr tr sg13_hv_pmos w=4u l=5u ng=1
* MN7: the diode on na, long L so that na sits about 1 V up once released
xmn7 na na gnd gnd sg13_hv_nmos w=1u l=20u ng=1
* MP11 (0.3 uA) into MN11, mirrored by MN12: the sink of 60 % of the replica's
* current that keeps na at ground until the replica's tail is nearly saturated
xmp11 nl pb vin vin sg13_hv_pmos w=1.2u l=2u ng=1
xmn11 nl nl gnd gnd sg13_hv_nmos w=1u l=4u ng=1
xmn12 na nl gnd gnd sg13_hv_nmos w=1u l=4u ng=1
* MP10: the hold input, a quarter of a pair device (its current only has to beat
* the fb side's while the tail is starved)
xmp10 out1 na tail tail sg13_hv_pmos w=4u l=5u ng=1
* estimated wire loads
cw1 tail gnd 10f
cw2 d1 gnd 10f
cw3 out1 gnd 20f
cw4 na gnd 10f
cw5 tr gnd 10f
cw6 nl gnd 10f
.ends stage1
