* stability: loop gain of both loops by Tian's method (one voltage and one current
* injection at the same break), on kaudro_loop with each loop broken where the cell
* splits it and the other loop closed:
*   outer loop: between the divider's tap (fb_div) and stage 1's input (fb_amp);
*   Miller loop: between the output (vout) and Cm's lower plate (cmb).
* For each loop the deck writes T(f) (frequency, real, imaginary) to outer.txt and
* miller.txt; benches/pm.py prints pm_deg for each (the lower margin over every
* unity crossing of that loop). Load: a current sink of iload (none at iload = 0).
* Return ratio from the two injections: T = (Tv*Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(driver side)/v(loop side) under voltage injection and Ti = the current
* into the driver side over the current into the loop side under current injection.
* With i = i(probe) under the 1 A current injection, Ti = -(1 + i)/i, and the same
* ratio is written without dividing by i: T = (Tv (1 + i) + i) / (1 - i - Tv i),
* which stays finite when the loop side draws no current (a unilateral break).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd}
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 fb_div fb_amp cmb kaudro_loop
* probes: v(loop side) - v(driver side) = injected voltage; current into driver side
vpo fb_amp fb_div dc 0 ac 0
iio 0 fb_div dc 0 ac 0
vpm cmb vout dc 0 ac 0
iim 0 vout dc 0 ac 0
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
iload vout 0 {iload}
.endif
.control
save v(fb_div) v(fb_amp) v(vout) v(cmb) i(vpo) i(vpm)
op
alter vpo ac=1
ac dec 40 1 1g
let tv = -v(fb_div)/v(fb_amp)
alter vpo ac=0
alter iio ac=1
ac dec 40 1 1g
let ip = i(vpo)
let t = (ac1.tv*(1+ip) + ip)/(1 - ip - ac1.tv*ip)
wrdata outer.txt t
alter iio ac=0
alter vpm ac=1
ac dec 40 1 1g
let tv = -v(vout)/v(cmb)
alter vpm ac=0
alter iim ac=1
ac dec 40 1 1g
let ip = i(vpm)
let t = (ac3.tv*(1+ip) + ip)/(1 - ip - ac3.tv*ip)
wrdata miller.txt t
.endc
.end
