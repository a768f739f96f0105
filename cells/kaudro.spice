* kaudro: the regulator IP, 1.2 V at up to 30 mA from VIN 1.6 to 3.6 V.
* Ports: vin vout vref gnd
*   vref: the 0.4 V reference (a bench part); the output capacitor is a bench part.
* kaudro_loop with both loops closed: fb_div = fb_amp = fb, cmb = vout.
.subckt kaudro vin vout vref gnd
xl vin vout vref gnd fb fb vout kaudro_loop
.ends kaudro
