* Test stand-in with a known answer, not the product: an ideal regulator with a known input current.
* Known answer: VIN ramps 0 -> vdd in tramp into 10 nF and 3.3 kOhm, so the input current peaks at the
* ramp's end at 10n * vdd / tramp + vdd / 3.3k (4.3 mA for 3.3 V in 10 us).
.subckt kaudro vin vout vref gnd dvdd pgok
cin vin gnd 10n
rin vin gnd 3.3k
bsrc vout gnd v = v(vin) > 1 ? 1.2 : 0
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
