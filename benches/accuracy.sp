* accuracy: the output over input 1.6 to 3.6 V and load 0 and 30 mA, untrimmed
* .dc of VIN at no load (the divider's current alone) and at 30 mA; prints the
* lowest and the highest output of both sweeps. Run over the mismatch samples.
* The two loads are the specification's (no load and 30 mA), so the deck does not
* take them from .param iload.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd}
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
cout vout 0 {cout}
iload vout 0 dc 0
.control
save v(vout)
* one 2-D sweep: VIN 1.6 to 3.6 V at no load, then at 30 mA
dc vsup 1.6 3.6 0.05 iload 0 30m 30m
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
