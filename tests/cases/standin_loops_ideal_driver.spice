* Test stand-in with a known answer, not the product: the two loops of the
* outer-loop-binds stand-in, each with an ideal (zero-impedance) driver at its
* break: a unilateral loop in the strictest sense. Under current injection all
* the injected current goes into the driver, so the current into the loop side
* is exactly 0 (Middlebrook's Ti is infinite) and T equals Tv.
* Known answer:
*   outer loop: T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 100 Hz, p2 = 100 kHz,
*     margin 51.9 deg;
*   Miller loop: T = 100 (s/pa) / ((1 + s/pa)(1 + s/pb)(1 + s/pc)), pa = 1 kHz,
*     pb = 10 kHz, pc = 2 MHz, margin 66.2 deg (the high crossing).
.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
* outer loop
rin fb_amp gnd 1meg                     ; loop side's load
g1 gnd n1 fb_amp gnd 1m                 ; +1 mS into 1 MOhm: gain 1000
r1 n1 gnd 1meg
c1 n1 gnd 1.59155n                      ; p1 = 100 Hz
g2 n2 gnd n1 gnd 1m                     ; -1 mS into 1 kOhm: gain -1, the loop's inversion
r2 n2 gnd 1k
c2 n2 gnd 1.59155n                      ; p2 = 100 kHz
eo fb_div gnd n2 gnd 1                  ; ideal driver at the break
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
ev nv gnd m3 gnd 1                      ; ideal driver at the break ...
vdc vout nv dc 1.2                      ; ... at the output's DC level
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
