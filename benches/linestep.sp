* linestep: VIN 1.6 -> 3.6 -> 1.6 V with 1 us edges
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
.param tup=300u tdown=500u
vsup vs 0 pwl(0 0 {tramp} 1.6 {tup} 1.6 {tup+1u} 3.6 {tdown} 3.6 {tdown+1u} 1.6)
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
* step times for the control block
vtu ntu 0 {tup}
rtu ntu 0 1meg
vtd ntd 0 {tdown}
rtd ntd 0 1meg
.control
save v(vout) v(ntu) v(ntd)
op
let t0v = v(ntu) - 10e-6
let t1v = v(ntd) + 200e-6
set t0 = "$&t0v"
set t1 = "$&t1v"
tran 50n $t1 0 100n
meas tran vout_min_v min v(vout) from=$t0 to=$t1
meas tran vout_max_v max v(vout) from=$t0 to=$t1
.endc
.end
