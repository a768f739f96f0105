* Test stand-in with a known answer, not the product: an output held at 0.5 V
* over the whole sweep, so it never falls 2% below its value at VIN = 2.2 V.
* Known answer: no dropout figure.
.subckt kaudro vin vout vref gnd dvdd pgok
bo vout gnd v = 0.5                     ; ideal 0.5 V whatever the input
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
