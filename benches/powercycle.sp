* powercycle: a quick power cycle. VIN ramps up in 10 us, the regulator runs for
* 500 us (the soft-start node charges towards VIN), VIN falls to 0 V in 10 us and
* stays there for 1 ms, then ramps up again in 10 us. After the second ramp the
* output must settle within 2% of 1.2 V within 100 us and never exceed 1.32 V:
* the soft start must begin again from 0 V.
* t_settle_us: from the start of the second ramp to the last time the output is
* outside 1.2 V +- 2%. vout_peak_v: the highest output after the second ramp starts.
* Load: a resistor of 1.2 V / iload (none at iload = 0).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
.param toff=520u ton2=1520u
vsup vs 0 pwl(0 0 {tramp} {vdd} {toff-10u} {vdd} {toff} 0 {ton2} 0 {ton2+tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
rload vout 0 {1.2/iload}
.endif
* the second ramp's start as a node voltage, for the control block
vt2 nt2 0 {ton2}
rt2 nt2 0 1meg
.control
save v(vout) v(nt2)
op
* the second ramp's start and the run's end as shell variables
let t2v = v(nt2)
let tstopv = v(nt2) + 380e-6
set t2 = "$&t2v"
set tstop = "$&tstopv"
tran 100n $tstop 0 200n
let after = time ge $t2
let bad = (abs(v(vout) - 1.2) gt 0.024)*after
let t_settle_us = (vecmax(time*bad) - $t2)*1e6
if t_settle_us < 0
  let t_settle_us = 0
end
let vout_peak_v = vecmax(v(vout)*after)
echo "t_settle_us = $&t_settle_us"
echo "vout_peak_v = $&vout_peak_v"
.endc
.end
