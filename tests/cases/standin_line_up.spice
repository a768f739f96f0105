* Test stand-in with a known answer, not the product: line regulation of +20 mV/V.
* Known answer: vout = 1.2 + 0.02 (VIN - 2.6), so 1.18 V at 1.6 V and 1.22 V at 3.6 V; a 0.5 V bump
* at 100 us lies before the line steps and must not count.
.subckt kaudro vin vout vref gnd dvdd pgok
bsrc vout gnd v = 1.2 + 0.02*(v(vin) - 2.6) + ((time > 100u && time < 102u) ? 0.5 : 0)
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
