* Test stand-in with a known answer, not the product: an ideal regulator.
* Known answer: once VIN passes 1 V the output is an ideal 1.2 V source behind
* 10 mOhm, so with the benches' 1.2 V / iload resistor the output is
* 1.2 * Rload / (Rload + 0.01) (1.1997 V at 30 mA) and has no ripple.
.subckt kaudro vin vout vref gnd dvdd pgok
bsrc ns gnd v = v(vin) > 1 ? 1.2 : 0    ; ideal 1.2 V once the supply is up
rsrc ns vout 0.01                       ; 10 mOhm output resistance: 0.3 mV at 30 mA
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
