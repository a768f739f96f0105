* regulate: Kaudro powers up from its supply and holds its output, 30 mA, 1 uF
* ripple_mv is the peak-to-peak output in steady operation, so it shows any oscillation.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
rload vout 0 {1.2/iload}
.endif

.control
save v(vout)
tran 100n 300u 0 200n
meas tran vout_v avg v(vout) from=200u to=300u
meas tran vmax max v(vout) from=200u to=300u
meas tran vmin min v(vout) from=200u to=300u
let ripple_mv = (vmax - vmin)*1000
echo "ripple_mv = $&ripple_mv"
.endc
.end
