* Test stand-in, not the product: 1.2 V behind 4 Ohm
* Known answer: 1.2 V at no load, 1.08 V at 30 mA (outside 1.176 to 1.224 V).
.subckt kaudro vin vout vref gnd dvdd pgok
vo ns gnd dc 1.2
ro ns vout 4
rq vin gnd 50k
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro

.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
vo ns gnd dc 1.2
ro ns vout 4
rq vin gnd 50k
* the loops' break nodes need a DC path
rfb fb_amp gnd 1meg
rcm cmb gnd 1meg
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
