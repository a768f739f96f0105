* Test stand-in with a known answer, not the product: an output that follows
* the input through a gain and one pole. Known answer: v(vout)/v(vin) =
* 0.1 / (1 + s R C) with R = 1 kOhm and C = 1.59155 nF (pole at 100 kHz), so the
* rejection is 20 dB plus 10 log10(1 + (f / 100 kHz)^2): 20.17 dB at 20 kHz and
* 40.04 dB at 1 MHz.
.subckt kaudro vin vout vref gnd dvdd pgok
ek nk gnd vin gnd 0.1                   ; supply to output gain k = 0.1 (20 dB)
rp nk np 1k                             ; with cp: the 100 kHz pole
cp np gnd 1.59155n                      ; 1 / (2 pi 1k 100k)
eo no gnd np gnd 1                      ; buffer: the bench's load does not touch the pole
voff vout no dc 0.87                    ; DC offset: 1.2 V at 3.3 V, inside the operating-point window
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
