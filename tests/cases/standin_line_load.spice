* Test stand-in with a known answer, not the product: an output with a known
* line and load regulation. Known answer: vout = 1.2 + 0.005 (v(vin) - 2.6)
* - 0.2 * i(load), and the load current is drawn from vin, so v(vin) is the
* bench's supply less 0.1 Ohm times that current. Over VIN 1.6 to 3.6 V and 0 or
* 30 mA the lowest output is at 1.6 V, 30 mA and the highest at 3.6 V, no load.
.subckt kaudro vin vout vref gnd dvdd pgok
bo no gnd v = 1.2 + 0.005*(v(vin) - 2.6)   ; +5 mV/V line regulation about 2.6 V
vam no nm dc 0                          ; ammeter: the load current
ro nm vout 0.2                          ; 0.2 Ohm load regulation: -6 mV at 30 mA
fin vin gnd vam 1                       ; the load current drawn from vin, as a pass device does
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
