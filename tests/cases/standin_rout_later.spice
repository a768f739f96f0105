* Test stand-in with a known answer, not the product: 1.2 V behind 0.5 Ohm, then 1 Ohm after 600 us.
* Known answer: the first load step (300 us) sees 0.5 Ohm, the second (700 us) 1 Ohm: into the
* benches' 40 Ohm the second step droops 1.2 / 41 = 29.27 mV.
.subckt kaudro vin vout vref gnd dvdd pgok
vm ns vout 0
bsrc ns gnd v = 1.2 - ((time > 600u) ? 1.0 : 0.5)*i(vm)
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
