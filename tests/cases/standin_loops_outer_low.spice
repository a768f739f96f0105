* Test stand-in with a known answer, not the product: two independent loops of
* known return ratio, each driven at its break through a small source impedance
* (1 Ohm into the outer loop's 1 MOhm, 1 mOhm into the Miller loop's 1 uF), so
* that the loop side draws current under current injection, as in the product.
* Known answer:
*   outer loop, fb_amp -> fb_div: T = 1000 / ((1 + s/p1)(1 + s/p2)),
*     p1 = 100 Hz, p2 = 100 kHz: one crossing near 79 kHz, margin 51.9 deg;
*   Miller loop, cmb -> vout: T = 100 (s/pa) / ((1 + s/pa)(1 + s/pb)(1 + s/pc)),
*     pa = 1 kHz, pb = 10 kHz, pc = 2 MHz: crossings near 10 Hz (90.6 deg) and
*     910 kHz (66.2 deg), so 66.2 deg binds; the 1 mOhm with the bench's 1 uF
*     adds a pole at 159 MHz, which lowers it to 65.9 deg.
* The outer loop's margin is the lower one.
.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
* outer loop
rin fb_amp gnd 1meg                     ; loop side's load, so that current injection has a path
g1 gnd n1 fb_amp gnd 1m                 ; +1 mS into 1 MOhm: gain 1000
r1 n1 gnd 1meg
c1 n1 gnd 1.59155n                      ; p1 = 1 / (2 pi 1meg 1.59155n) = 100 Hz
g2 n2 gnd n1 gnd 1m                     ; -1 mS into 1 kOhm: gain -1, the loop's inversion
r2 n2 gnd 1k
c2 n2 gnd 1.59155n                      ; p2 = 100 kHz
eo nx gnd n2 gnd 1                      ; driver ...
rso nx fb_div 1                         ; ... behind 1 Ohm: 1 ppm of loading by rin
* Miller loop
rcm cmb gnd 1meg                        ; loop side's load
em m0 gnd cmb gnd 1                     ; buffer
ca m0 m1 15.9155n                       ; with ra: high pass, pa = 1 kHz
ra m1 gnd 10k
g3 m2 gnd m1 gnd 10m                    ; -10 mS into 10 kOhm: gain -100
r3 m2 gnd 10k
c3 m2 gnd 1.59155n                      ; pb = 10 kHz
g4 gnd m3 m2 gnd 1m                     ; +1 mS into 1 kOhm: gain 1
r4 m3 gnd 1k
c4 m3 gnd 79.5775p                      ; pc = 2 MHz
ev nv gnd m3 gnd 1                      ; driver ...
vdc nd nv dc 1.2                        ; ... at the output's DC level ...
rsm nd vout 1m                          ; ... behind 1 mOhm: with the bench's 1 uF, a pole at 159 MHz
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
