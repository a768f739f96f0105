* biasup: the bias block starts on a supply ramp of tramp: its current 20 us after the ramp ends, over its current in an operating point forced into the started state
*
* The reference current is read as the voltage across the beta multiplier's
* resistor (xbias node nr, the resistor's top; its foot is gnd), so no source is
* added to the block: it carries the reference's PTAT part IP, which sets the
* whole (the CTAT part is a VGS over a second resistor, fed from IP's mirror).
* ibias_ratio = v(nr) in the transient / v(nr) in the forced operating point, at
* the same corner and VIN = vdd. Nothing is printed when the forced point's current
* is below a tenth of the design value (IP = 0.62 uA through 156 kOhm at tt), so a
* reference stuck at zero cannot pass as 0/0.
* VIN has a DC value of vdd for the operating point and a ramp from 0 for the
* transient, whose own starting point is therefore the unpowered state.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
* design value of the current in the reference's resistor (IP) and of that resistor at tt
.param ibias_design=0.62u rbias_design=156k
.csparam vnr_min={0.1*ibias_design*rbias_design}
.csparam tmeas={tramp+20u}
.csparam tstop={tramp+25u}
.csparam tstep={tramp/1000}
.csparam tmax={min(tramp/200,1u)}

vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
* output capacitor and its ESR (1 uOhm stands for esr = 0)
cout vout nesr {cout}
resr nesr 0 {max(esr,1u)}
.if (iload > 0)
rload vout 0 {1.2/iload}
.endif

* the started state, for the forced operating point (it cannot reach the
* unpowered start of the transient, where VIN is 0 and every node sits at 0),
* with the reference's cascode nodes: MP2's drain nd1, MN2's drain nd2, MN2C's
* drain nx and the cascode gates vcp (MP2C) and vg2 (MN2D), and the CTAT part's
* nodes: MNA's drain nga and the top of its resistor, nrc
.nodeset v(vin)={vdd} v(xdut.xl.pb)={vdd-0.82} v(xdut.xl.xbias.ng)=0.64
+ v(xdut.xl.xbias.nr)=0.097 v(xdut.xl.xbias.nst)=0 v(xdut.xl.vcas)=1.22
+ v(xdut.xl.ss)={min(vdd-0.1,1.4)}
+ v(xdut.xl.xbias.nd1)={vdd-0.35} v(xdut.xl.xbias.nd2)=0.52
+ v(xdut.xl.xbias.nx)={min(vdd-0.87,1.45)} v(xdut.xl.xbias.vcp)={vdd-1.2}
+ v(xdut.xl.xbias.vg2)={min(vdd,2.43)}
+ v(xdut.xl.xbias.nga)=1.12 v(xdut.xl.xbias.nrc)=0.45
* a 1 TOhm shunt on every node (1.6 pA at 1.6 V, far below the start-up's nA):
* without it the forced operating point fails to converge at ss, -40 C, 1.6 V
* and falls back to the unpowered state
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
