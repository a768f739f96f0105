* driver: Kaudro's gate driver core, stages 1 to 3 and the Miller capacitor Cm.
* Ports: vin gnd vref fb ss gate cmb pb vcas
*   cmb: Cm's lower plate (MINUS). The regulator ties it to vout; kaudro_loop keeps
*   it apart so that the Miller loop can be broken there.
*
* Cm = 52 pF (cap_cmim, 1.5 fF/um2, 186 um square): with gm1 about 16 uS the outer
* loop crosses at f_c = gm1 / (3 * 2 pi * Cm), about 10 to 14 kHz, below P2 / 2 at no
* load and 2.7 uF (design review DR1). PLUS, the top plate, is on out1, whose
* potential is one NMOS VGS above ground, so VIN ripple does not reach it.
.subckt driver vin gnd vref fb ss gate cmb pb vcas
x1 vin gnd vref fb ss out1 pb stage1
x2 vin gnd out1 out2 pb gate stage2
x3 vin gnd out2 gate vcas stage3
xcm out1 cmb cap_cmim w=186u l=186u
.ends driver
