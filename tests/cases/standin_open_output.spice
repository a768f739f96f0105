* Test stand-in with a known answer, not the product: a garbled regulator whose
* output pin is left unconnected (it only loads its input). Known answer: no
* figure, since the output node floats in DC and has no signal in AC.
.subckt kaudro vin vout vref gnd dvdd pgok
rq vin gnd 50k                          ; input load only; vout is not driven
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
