* Test stand-in with a known answer, not the product: a follower with known bumps.
* Known answer: vout = min(VIN - 0.1, 1.2), plus 0.1 V while VIN is between 1.7 and 1.9 V and 0.3 V
* above 2.0 V: 1.5 V with 2.2 V in, 1.12 V in dropout at 1.22 V, and 1.3 V after the exit to 1.8 V.
.subckt kaudro vin vout vref gnd dvdd pgok
bsrc vout gnd v = min(v(vin) - 0.1, 1.2) + ((v(vin) > 1.7 && v(vin) < 1.9) ? 0.1 : 0) + ((v(vin) > 2.0) ? 0.3 : 0)
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
