* Test stand-in with a known answer, not the product: a start-up with a known
* overshoot. Known answer: the step response of a second-order system started
* at t0 = 20 us (after the bench's 10 us ramp),
*   1.2 (1 - exp(-a t')(cos(wd t') + (a/wd) sin(wd t'))), t' = t - t0,
* with fn = 50 kHz and zeta = 0.6 (a = zeta wn, wd = wn sqrt(1 - zeta^2)): its
* peak is 1.2 (1 + exp(-pi zeta / sqrt(1 - zeta^2))) = 1.3138 V at t' = pi/wd.
.subckt kaudro vin vout vref gnd dvdd pgok
* a = 0.6 * 2 pi 50 kHz = 188495.559 /s, wd = 0.8 * 2 pi 50 kHz = 251327.412 rad/s, a/wd = 0.75
bo vout gnd v = 1.2*(1 - exp(-188495.559*max(time - 20u, 0))*(cos(251327.412*max(time - 20u, 0)) + 0.75*sin(251327.412*max(time - 20u, 0))))
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
