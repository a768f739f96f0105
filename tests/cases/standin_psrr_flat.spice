* Test stand-in with a known answer, not the product: an output that follows
* the input by a fixed gain. Known answer: vout = 0.01 * vin + 1.167 V through an
* ideal source, so v(vin)/v(vout) = 100 at every frequency: 40 dB at 20 kHz and
* at 1 MHz.
.subckt kaudro vin vout vref gnd dvdd pgok
ek nk gnd vin gnd 0.01                  ; supply to output gain k = 0.01 (40 dB)
voff vout nk dc 1.167                   ; DC offset: the output sits near 1.2 V at 3.3 V
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
