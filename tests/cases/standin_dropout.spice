* Test stand-in with a known answer, not the product: a regulator with a known
* dropout curve. Known answer: vout = min(1.2 + 0.01 (v(vin) - 2.2),
* 2 (v(vin) - 0.7)): 1.2 V at VIN = 2.2 V, and below the knee (VIN near 1.30 V)
* the output falls twice as fast as the input. It reaches 98% of 1.2 V, 1.176 V,
* at v(vin) = 1.288 V, so the input-output difference there is 112 mV (at 99% it
* would be 106 mV, at 90% 160 mV). The load current is drawn from vin.
.subckt kaudro vin vout vref gnd dvdd pgok
bo no gnd v = min(1.2 + 0.01*(v(vin) - 2.2), 2*(v(vin) - 0.7))   ; regulated, then in dropout
vam no vout dc 0                        ; ammeter: the load current
fin vin gnd vam 1                       ; the load current drawn from vin
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
