* startup: VIN ramps 0 -> vdd in tramp; the output must settle within 2% of 1.2 V
* within 100 us of the ramp's start and never exceed 1.32 V.
* t_settle_us: the last time the output is outside 1.2 V +- 2% (from t = 0, the
* start of the ramp). vout_peak_v: the highest output over the whole run.
* Load: a resistor of 1.2 V / iload (none at iload = 0: the divider alone).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=0 cout=1u esr=0 tramp=10u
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
* the ramp time as a node voltage, to size the run from the control block
vtr ntr 0 {tramp}
rtr ntr 0 1meg
.control
* every node is saved: the safe-operating-area script reads them all
save all
* run 400 us past the end of the ramp
op
let tstop = v(ntr) + 400e-6
let tmax = 200e-9 + v(ntr)/2000
tran 50n $&tstop 0 $&tmax
let bad = abs(v(vout) - 1.2) gt 0.024
let t_settle_us = vecmax(time*bad)*1e6
let vout_peak_v = vecmax(v(vout))
let vout_end_v = v(vout)[length(v(vout))-1]
let iin_peak_ma = vecmax(-i(vsup))*1000
echo "t_settle_us = $&t_settle_us"
echo "vout_peak_v = $&vout_peak_v"
echo "vout_end_v = $&vout_end_v"
echo "iin_peak_ma = $&iin_peak_ma"
set filetype=ascii
write soa.raw
* the waveforms for the datasheet, after soa.raw so that it keeps only the circuit's vectors
let iin = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(vout) iin
.endc
.end
