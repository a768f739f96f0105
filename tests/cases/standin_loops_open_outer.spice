* Test stand-in with a known answer, not the product: a garbled kaudro_loop
* whose outer loop has no driver (fb_div is left unconnected inside the cell,
* so the divider's tap floats on the bench's probes). The Miller loop is the
* one of the outer-loop-binds stand-in. Known answer: no figure (the outer loop's
* return ratio cannot be formed, so no phase margin may be printed).
.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
* outer loop: the amplifier is there, its output drives nothing
rin fb_amp gnd 1meg                     ; loop side's load
g1 gnd n1 fb_amp gnd 1m                 ; +1 mS into 1 MOhm: gain 1000
r1 n1 gnd 1meg
c1 n1 gnd 1.59155n                      ; p1 = 100 Hz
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
rsm nd vout 1m                          ; ... behind 1 mOhm
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
