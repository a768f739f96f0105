* loadrelease: 0 -> 30 mA, release, and a second step 200 us after the release
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
.param tstep=300u trel=500u tagain=700u
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
* share of the load resistor switched in, 1 us edges
vk nk 0 pwl(0 0 {tstep} 0 {tstep+1u} 1 {trel} 1 {trel+1u} 0 {tagain} 0 {tagain+1u} 1)
rk nk 0 1meg
bload vout 0 i = v(vout)*v(nk)*{iload}/1.2
vta nta 0 {tagain}
rta nta 0 1meg
.control
save v(vout) v(nta)
op
let t0v = v(nta) - 20e-6
let t1v = v(nta)
let t2v = v(nta) + 150e-6
set t0 = "$&t0v"
set t1 = "$&t1v"
set t2 = "$&t2v"
tran 50n $t2 0 100n
* droop of the second step against the output just before it
meas tran vpre avg v(vout) from=$t0 to=$t1
meas tran vlo min v(vout) from=$t1 to=$t2
let dv2_mv = (vpre - vlo)*1000
echo "dv2_mv = $&dv2_mv"
.endc
.end
