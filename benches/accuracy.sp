* accuracy: the output over input 1.6 to 3.6 V and load 0 and 30 mA, untrimmed
* Run over the mismatch samples. A slow transient rather than a .dc sweep: in a .dc
* sweep ngspice's operating point fails now and then on the soft-start node (0.1 uA
* into its clamp), and its fallback lands on a point with the soft start still
* charging, which is no state of the circuit; a transient follows the circuit itself.
* VIN ramps 0 -> 1.6 V in 10 us; the regulator starts at no load (settled well before
* 150 us); VIN then ramps 1.6 -> 3.6 -> 1.6 V (2 V in 500 us, 4 mV/us: quasi-static
* against the loop's 10 kHz bandwidth), the 30 mA load is switched in at 1150 us over
* 1 us, and after 150 us of settling VIN ramps 1.6 -> 3.6 -> 1.6 V again.
* vout_min_v, vout_max_v: the lowest and highest output over both ramp windows.
* The two loads are the specification's (no load and 30 mA), so the deck does not take
* them from .param iload; the load is a resistor of 1.2 V / 30 mA switched in as a
* conductance ramped by a bench source.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 pwl(0 0 10u 1.6 150u 1.6 650u 3.6 1150u 1.6 1300u 1.6 1800u 3.6 2300u 1.6)
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
cout vout nesr {cout}
resr nesr 0 {esr+1u}
* share of the 30 mA load resistor switched in: 0 until 1150 us, 1 from 1151 us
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
