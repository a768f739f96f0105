* Test stand-in with a known answer, not the product: the first-order
* follower of min(v(vin), 1.2 V) (tau = 10 us) with two known bumps added at
* the output: +100 mV at 300 us (in the first power-up, before the second
* ramp: it must not count) and +50 mV at 1700 us (after the second ramp).
* Both are Gaussians of 10 us width.
* Known answer: after the second ramp the peak is 1.25 V, and the output is last
* outside 1.2 V +- 2% where 50 mV exp(-((t - 1700 us)/10 us)^2) = 24 mV, at
* 1700 us + 10 us sqrt(ln(50/24)): 188.57 us after the ramp's start at 1520 us.
.subckt kaudro vin vout vref gnd dvdd pgok
bt nt gnd v = min(max(v(vin), 0), 1.2)  ; target: the input, clipped at 1.2 V
rt nt nf 10k                            ; with ct: tau = 10 us
ct nf gnd 1n
bo vout gnd v = v(nf) + 0.1*exp(-((time - 300u)/10u)^2) + 0.05*exp(-((time - 1700u)/10u)^2)   ; the two bumps
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
