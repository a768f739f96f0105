* Test stand-in with a known answer, not the product: an ideal 1.2 V source
* behind 0.5 Ohm, with a known 4 mV glitch (a Gaussian of 20 us width) 100 us
* after the load's release.
* Known answer: with the load step's 1.2 V / iload resistor (40 Ohm at 30 mA)
* the loaded output is 1.2 * 40 / 40.5 V, 14.815 mV low (the 1 uF makes a
* 0.5 us pole, settled long before each window ends); after the release the
* highest output is the glitch's 1.204 V, so the release excursion is
* 14.815 + 4 = 18.815 mV.
.subckt kaudro vin vout vref gnd dvdd pgok
bsrc ns gnd v = v(vin) > 1 ? 1.2 + 0.004*exp(-((time - 600u)/20u)^2) : 0   ; 1.2 V, and +4 mV at 600 us
rsrc ns vout 0.5                        ; output resistance: 0.5 Ohm
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
