* Test stand-in, not the product: an output held at 1.30 V whatever the load
* Known answer: the operating point is 1.30 V, outside 1.176 to 1.224 V, so no bench figure.
.subckt kaudro vin vout vref gnd dvdd pgok
vo vout gnd dc 1.30
rq vin gnd 50k
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro

.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
vo vout gnd dc 1.30
rq vin gnd 50k
* the loops' break nodes need a DC path
rfb fb_amp gnd 1meg
rcm cmb gnd 1meg
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
