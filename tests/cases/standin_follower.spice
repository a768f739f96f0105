* Test stand-in with a known answer, not the product: an output that follows
* min(v(vin), 1.2 V) through one RC pole of tau = 10 us, so it restarts from 0 V
* on every supply ramp. Known answer: after the second ramp (from 0 V at
* 1520 us, VIN reaching 1.2 V after T = 10 us * 1.2 / vdd) the output is
*   1.2 - 1.2 (tau / T)(1 - exp(-T/tau)) exp(-(t - 1520 us - T)/tau),
* so it enters 1.2 V +- 2% at T + tau ln(50 (tau / T)(1 - exp(-T/tau))) after the
* ramp's start, and never exceeds 1.2 V. It draws no input current.
.subckt kaudro vin vout vref gnd dvdd pgok
bt nt gnd v = min(max(v(vin), 0), 1.2)  ; target: the input, clipped at 1.2 V
rt nt nf 10k                            ; with ct: tau = 10 us
ct nf gnd 1n
eo vout gnd nf gnd 1                    ; ideal output
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
