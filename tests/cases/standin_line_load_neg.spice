* Test stand-in with a known answer, not the product: an output whose line
* regulation has the other sign. Known answer: vout = 1.2 - 0.004 (v(vin) - 2.6)
* - 0.3 * i(load), the load current drawn from vin (v(vin) = supply - 0.1 Ohm x
* load). The lowest output is at 3.6 V, 30 mA and the highest at 1.6 V, no load.
.subckt kaudro vin vout vref gnd dvdd pgok
bo no gnd v = 1.2 - 0.004*(v(vin) - 2.6)   ; -4 mV/V line regulation about 2.6 V
vam no nm dc 0                          ; ammeter: the load current
ro nm vout 0.3                          ; 0.3 Ohm load regulation: -9 mV at 30 mA
fin vin gnd vam 1                       ; the load current drawn from vin
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
