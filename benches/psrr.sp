* psrr: supply rejection at 30 mA, 1 uF: 20 log(v(vin)/v(vout)) at the pins
* AC on VIN (through the 0.1 Ohm source resistance); VREF through 1 kOhm; the load
* is a current sink of iload (none at iload = 0).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd} ac 1
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
iload vout 0 {iload}
.endif
.control
save v(vin) v(vout)
op
ac dec 20 100 10meg
let ps = 20*log10(abs(v(vin)/v(vout)))
meas ac psrr_20k_db find ps at=20k
meas ac psrr_1m_db find ps at=1meg
.endc
.end
