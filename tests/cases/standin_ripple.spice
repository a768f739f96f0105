* Test stand-in with a known answer, not the product: an ideal regulator with a
* known ripple. Known answer: 1.2 V plus a 5 mV-amplitude 100 kHz sine once VIN
* passes 1 V, so the output's peak-to-peak is 10 mV (the 10 mOhm source and the
* 1 uF output capacitor make a 16 MHz pole, which leaves 100 kHz untouched).
.subckt kaudro vin vout vref gnd dvdd pgok
bsrc ns gnd v = v(vin) > 1 ? 1.2 + 0.005*sin(2*pi*1e5*time) : 0   ; 10 mV peak-to-peak
rsrc ns vout 0.01                       ; 10 mOhm output resistance
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
