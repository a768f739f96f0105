* Test stand-in with a known answer, not the product: a noiseless source behind
* one resistor. Known answer: the only noise is the 100 Ohm resistor's thermal
* noise, 4 k T R, filtered by the bench's 1 uF (plus its 1 uOhm ESR) into a pole
* at 1.59 kHz: about 0.20 nV/rtHz at 10 kHz and 27 C. The source copies vref
* with a gain of 3, so the bench's reference resistor, were it noisy, would add
* 3 times its own 4.07 nV/rtHz through the same pole and triple the figure.
.subckt kaudro vin vout vref gnd dvdd pgok
eo ne gnd vref gnd 3                    ; noiseless 3 x vref, 1.2 V from 0.4 V
vo no ne dc 3                           ; the bench's 30 mA drops 3 V in ro: 1.2 V at the output
ro no vout 100                          ; the one noise source: 4 k T 100 Ohm
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
