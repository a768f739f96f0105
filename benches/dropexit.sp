* dropexit: out of deep dropout at 30 mA, VIN 1.22 -> 1.8 V in 1 us
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
.param tdeep=250u texit=350u
vsup vs 0 pwl(0 0 {tramp} 2.2 150u 2.2 {tdeep} 1.22 {texit} 1.22 {texit+1u} 1.8)
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.1)
vte nte 0 {texit}
rte nte 0 1meg
.control
save v(vout) v(nte)
op
let t1v = v(nte)
let t2v = v(nte) + 200e-6
set t1 = "$&t1v"
set t2 = "$&t2v"
tran 50n $t2 0 100n
meas tran vout_deep_v find v(vout) at=$t1
meas tran vout_peak_v max v(vout) from=$t1 to=$t2
.endc
.end
