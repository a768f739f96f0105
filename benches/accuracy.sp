* accuracy: the output over input 1.6 to 3.6 V at no load and 30 mA, untrimmed
* vout_min_v and vout_max_v are the extremes over both input sweeps.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u

* We sweep the input in a slow transient (4 mV/us, far below the loop's 10 kHz)
* rather than a .dc sweep. A failed .dc point falls back to a state with the soft
* start still charging, which the circuit never reaches.
vsup vs 0 pwl(0 0 10u 1.6 150u 1.6 650u 3.6 1150u 1.6 1300u 1.6 1800u 3.6 2300u 1.6)
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}

* The two loads are the specification's, so iload is not used. The 1.2 V / 30 mA
* resistor is switched in at 1150 us as a ramped conductance.
vk nk 0 pwl(0 0 1150u 0 1151u 1)
rk nk 0 1meg
bload vout 0 i = v(vout)*v(nk)*30m/1.2

.control
save v(vout)
tran 100n 2300u 0 1u
meas tran lo0 min v(vout) from=150u to=1150u
meas tran hi0 max v(vout) from=150u to=1150u
meas tran lo1 min v(vout) from=1300u to=2300u
meas tran hi1 max v(vout) from=1300u to=2300u
let vout_min_v = lo0
if lo1 < lo0
  let vout_min_v = lo1
end
let vout_max_v = hi0
if hi1 > hi0
  let vout_max_v = hi1
end
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
