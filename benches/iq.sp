* iq: ground current with no load, from a settled transient
* A transient rather than an operating point, because a failed operating point leaves the self-biased loops anywhere.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=0 cout=1u esr=0 tramp=10u
vsup vs 0 pwl(0 0 {tramp} {vdd})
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

* the load current as a node voltage, for the control block
vil nil 0 {iload}
ril nil 0 1meg

.control
save i(vsup) v(vout) v(nil)
tran 100n 400u 0 500n
meas tran iin avg i(vsup) from=300u to=400u
meas tran vout_v avg v(vout) from=300u to=400u
let iout = vout_v*v(nil)[0]/1.2
let ignd_ua = (-iin - iout)*1e6
echo "ignd_ua = $&ignd_ua"
.endc
.end
