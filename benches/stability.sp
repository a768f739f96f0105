* stability: loop gain of the outer and the Miller loop by Tian's method
* Writes T(f) to outer.txt and miller.txt; benches/pm.py prints the margins.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd}
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok fb_div fb_amp cmb kaudro_loop
vdvdd dvdd 0 {dvdd}

* breaks: outer loop at fb_div/fb_amp, Miller loop at vout/cmb
vpo fb_amp fb_div dc 0 ac 0
iio 0 fb_div dc 0 ac 0
vpm cmb vout dc 0 ac 0
iim 0 vout dc 0 ac 0

cout vout nesr {cout}
resr nesr 0 {esr+1u}
* the load: iload drawn only once the rail is up, as a real load; an ideal sink
* drags an unpowered output negative and leaves Newton no path to regulation
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.1)

.control
* When Newton, gmin and source stepping all fail, ngspice falls back to a transient;
* make that a whole start-up (500 us) so that it ends settled.
optran 1 1 1 1u 500u 0
save v(fb_div) v(fb_amp) v(vout) v(cmb) i(vpo) i(vpm)
op
let vout_op_v = v(vout)
* The regulator has a second DC solution with its bias off, and Newton's path to
* the running one is fragile at ss, -40 C: retry with weaker shunts first.
if vout_op_v < 1.176 | vout_op_v > 1.224
  option rshunt=1e10
  op
  let vout_op_v = v(vout)
end
if vout_op_v < 1.176 | vout_op_v > 1.224
  option rshunt=1e11
  op
  let vout_op_v = v(vout)
end
echo "vout_op_v = $&vout_op_v"

* Out of regulation we write no loop data at all, so pm.py finds no file and
* prints no margin.
if vout_op_v >= 1.176 & vout_op_v <= 1.224
  * outer loop
  alter vpo ac=1
  ac dec 40 1 1g
  let tv = -v(fb_div)/v(fb_amp)
  set outer_plot = $curplot
  alter vpo ac=0
  alter iio ac=1
  ac dec 40 1 1g
  * Tian's T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -(1 + i)/i, written without
  * dividing by i, because i is exactly 0 when the break is unilateral. Tv's plot
  * is found by name: an operating point that fell back to a transient shifts
  * the numbering of the ac plots.
  let ip = i(vpo)
  let t = ({$outer_plot}.tv*(1+ip) + ip)/(1 - ip - {$outer_plot}.tv*ip)
  wrdata outer.txt t
  alter iio ac=0

  * Miller loop
  alter vpm ac=1
  ac dec 40 1 1g
  let tv = -v(vout)/v(cmb)
  set miller_plot = $curplot
  alter vpm ac=0
  alter iim ac=1
  ac dec 40 1 1g
  let ip = i(vpm)
  let t = ({$miller_plot}.tv*(1+ip) + ip)/(1 - ip - {$miller_plot}.tv*ip)
  wrdata miller.txt t
else
  echo "note: output at the operating point outside 1.176 to 1.224 V, so no loop data"
end
.endc
.end
