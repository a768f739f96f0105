* biasup: the bias block starts on a supply ramp of tramp
* ibias_ratio is the reference current 20 us after the ramp over its value in a forced started state.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u

* The current is read as the voltage on the beta multiplier's resistor (node nr),
* so no source is added to the block. Below a tenth of the design value (IP =
* 0.62 uA in 156 kOhm) no ratio is printed, so a stuck reference cannot pass as 0/0.
.param ibias_design=0.62u rbias_design=156k
.csparam vnr_min={0.1*ibias_design*rbias_design}
.csparam tmeas={tramp+20u}
.csparam tstop={tramp+25u}
.csparam tstep={tramp/1000}
.csparam tmax={min(tramp/200,1u)}

* DC value for the operating point, ramp from 0 V for the transient
vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {max(esr,1u)}
.if (iload > 0)
rload vout 0 {1.2/iload}
.endif

* started state for the forced operating point
.nodeset v(vin)={vdd} v(xdut.xl.pb)={vdd-0.82} v(xdut.xl.xbias.ng)=0.64
+ v(xdut.xl.xbias.nr)=0.097 v(xdut.xl.xbias.nst)=0 v(xdut.xl.vcas)=1.22
+ v(xdut.xl.ss)={min(vdd-0.1,1.4)}
+ v(xdut.xl.xbias.nd1)={vdd-0.35} v(xdut.xl.xbias.nd2)=0.52
+ v(xdut.xl.xbias.nx)={min(vdd-0.87,1.45)} v(xdut.xl.xbias.vcp)={vdd-1.2}
+ v(xdut.xl.xbias.vg2)={min(vdd,2.43)}
+ v(xdut.xl.xbias.nga)=1.12 v(xdut.xl.xbias.nrc)=0.45

* Without a 1 TOhm shunt on every node the forced point fails to converge at ss,
* -40 C, 1.6 V and falls back to the unpowered state. It draws 1.6 pA, far below
* the start-up's nA.
.option rshunt=1e12

.control
save v(xdut.xl.xbias.nr)
op
let vnr_op = v(xdut.xl.xbias.nr)
set vnr_op_s = "$&vnr_op"
tran $&tstep $&tstop 0 $&tmax
meas tran vnr_tr find v(xdut.xl.xbias.nr) at=$&tmeas
if $vnr_op_s >= $&vnr_min
  let ibias_ratio = vnr_tr / $vnr_op_s
  echo "ibias_ratio = $&ibias_ratio"
else
  echo "note: forced operating point current below a tenth of the design value, no ratio"
end
.endc
.end
