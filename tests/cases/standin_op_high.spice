* Test stand-in, not the product: an output held at 1.30 V whatever the load
* Known answer: the operating point is 1.30 V, outside 1.176 to 1.224 V, so no bench figure.
.subckt kaudro vin vout vref gnd
vo vout gnd dc 1.30
rq vin gnd 50k
.ends kaudro

.subckt kaudro_loop vin vout vref gnd fb_div fb_amp cmb
vo vout gnd dc 1.30
rq vin gnd 50k
* the loops' break nodes need a DC path
rfb fb_amp gnd 1meg
rcm cmb gnd 1meg
.ends kaudro_loop
