* loadstep: the output's largest excursion for a 0 -> 30 mA load step with 1 us
* edges (dv_mv), and for the release 30 -> 0 mA (dv_release_mv), 1 uF.
* The load is a resistor of 1.2 V / iload switched in over 1 us: a conductance
* ramped by a bench source, so it draws iload at 1.2 V like the other benches'.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
.param tstep=300u trel=500u
.csparam iload_max = {iload}
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
* switch-in share of the load resistor: 0 -> 1 over 1 us at tstep, back at trel
vk nk 0 pwl(0 0 {tstep} 0 {tstep+1u} 1 {trel} 1 {trel+1u} 0)
rk nk 0 1meg
bload vout 0 i = v(vout)*v(nk)*{iload}/1.2
* the step times as node voltages, so that the control block's windows follow them
vts nts 0 {tstep}
rts nts 0 1meg
vtr ntr 0 {trel}
rtr ntr 0 1meg
.control
* every node is saved: the safe-operating-area script reads them all
save all
op
* the window edges as shell variables (vectors stay in the operating point's plot)
let t0v = v(nts) - 20e-6
let t1v = v(nts)
let t1ev = v(ntr) - 20e-6
let t2v = v(ntr)
let t3v = v(ntr) + 200e-6
set t0 = "$&t0v"
set t1 = "$&t1v"
set t1e = "$&t1ev"
set t2 = "$&t2v"
set t3 = "$&t3v"
tran 50n $t3 0 100n
* before the step, through the step and the held load, before and after the release
meas tran v0 avg v(vout) from=$t0 to=$t1
meas tran vlo min v(vout) from=$t1 to=$t1e
meas tran v1 avg v(vout) from=$t1e to=$t2
meas tran vhi max v(vout) from=$t2 to=$t3
let dv_mv = (v0 - vlo)*1000
let dv_release_mv = (vhi - v1)*1000
echo "dv_mv = $&dv_mv"
echo "dv_release_mv = $&dv_release_mv"
set filetype=binary
write soa.raw
* the waveforms for the datasheet, after soa.raw so that it keeps only the circuit's vectors
let iout = v(vout)*v(nk)*iload_max/1.2
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(vout) iout
.endc
.end
