* Test stand-in with a known answer, not the product: a first-order start-up.
* Known answer: a target that rises linearly from 0 to 1.2 V while v(vin) goes
* from 1.0 to 1.5 V, through one RC pole of tau = 10 us to the output. After the
* target's ramp (T long, ending at tb) the output is
*   1.2 - 1.2 (tau / T)(1 - exp(-T/tau)) exp(-(t - tb)/tau),
* so it enters 1.2 V +- 2% at tb + tau ln(50 (tau / T)(1 - exp(-T/tau))) and
* never exceeds 1.2 V. The stand-in draws no input current, so v(vin) is the
* bench's supply ramp.
.subckt kaudro vin vout vref gnd dvdd pgok
bt nt gnd v = 1.2*min(max(v(vin) - 1, 0)/0.5, 1)   ; target: 0 to 1.2 V over VIN 1.0 to 1.5 V
rt nt nf 10k                            ; with ct: tau = 10 us
ct nf gnd 1n
eo vout gnd nf gnd 1                    ; ideal output: the bench's load and capacitor do not touch tau
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
