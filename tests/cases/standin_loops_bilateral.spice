* Test stand-in with a known answer, not the product: two independent loops of
* known return ratio, each with finite impedances on both sides of its break,
* so that the break is loaded from both sides.
* Known answer:
*   outer loop, fb_amp -> fb_div: the return ratio of the controlled source eo is
*     T = 1000 / ((1 + s/p1)(1 + s/p2)) * Zin / (Zin + Rs), p1 = 100 Hz,
*     p2 = 1 MHz, Rs = 10 kOhm, Zin = 10 kOhm || 1.59155 nF: the divider halves
*     the gain and adds a pole at 1 / (2 pi (Rs || Rin) Cin) = 20 kHz. One crossing
*     near 29 kHz, margin 33.5 deg (84 deg if the loading were missed);
*   Miller loop, cmb -> vout: the return ratio of the controlled source ev is
*     T = 4 (s/pa)^2 / ((1 + s/pa)^2 (1 + s/pb)(1 + s/pc)) * Z / (Z + Rs),
*     pa = 1 kHz, pb = 100 kHz, pc = 10 MHz, Rs = 0.3 Ohm, Z = the bench's 1 uF
*     (and its 1 uOhm) || 1 uF || 1 MOhm at cmb: crossings near 577 Hz (60.5 deg)
*     and 265 kHz (64.7 deg), so the low crossing binds.
.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
* outer loop
rin fb_amp gnd 10k                      ; loop side's input impedance: 10 kOhm
cin fb_amp gnd 1.59155n                 ; ... in parallel with 1.59155 nF
g1 gnd n1 fb_amp gnd 1m                 ; +1 mS into 1 MOhm: gain 1000
r1 n1 gnd 1meg
c1 n1 gnd 1.59155n                      ; p1 = 100 Hz
g2 n2 gnd n1 gnd 1m                     ; -1 mS into 1 kOhm: gain -1, the loop's inversion
r2 n2 gnd 1k
c2 n2 gnd 159.155p                      ; p2 = 1 MHz
eo nx gnd n2 gnd 1                      ; driver ...
rs nx fb_div 10k                        ; ... with a 10 kOhm source impedance: bilateral break
* Miller loop
rcm cmb gnd 1meg                        ; loop side's load: 1 MOhm ...
ccm cmb gnd 1u                          ; ... and 1 uF, as large as the bench's output capacitor
em m0 gnd cmb gnd 1                     ; buffer
ca m0 m1 15.9155n                       ; with ra: first high pass, pa = 1 kHz
ra m1 gnd 10k
eb mb gnd m1 gnd 1                      ; buffer between the two high passes
cb mb m1b 15.9155n                      ; with rb: second high pass, pa = 1 kHz
rb m1b gnd 10k
g3 m2 gnd m1b gnd 4m                    ; -4 mS into 1 kOhm: gain -4
r3 m2 gnd 1k
c3 m2 gnd 1.59155n                      ; pb = 100 kHz
g4 gnd m3 m2 gnd 1m                     ; +1 mS into 1 kOhm: gain 1
r4 m3 gnd 1k
c4 m3 gnd 15.9155p                      ; pc = 10 MHz
ev nv gnd m3 gnd 1                      ; driver ...
vdc nd nv dc 1.2                        ; ... at the output's DC level ...
rsm nd vout 0.3                         ; ... behind 0.3 Ohm: with the 2 uF at the break, a pole at 265 kHz
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
