* offset: the driver's input offset, v(fb) - v(vref), in its closed loop at 30 mA
* Among its real neighbours, wired as kaudro_loop wires them; no figure out of regulation.
.include ../cells/bias.spice
.include ../cells/pass.spice
.include ../cells/divider.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xbias vin 0 pb vcas ss hold bias
xdrv vin 0 vref fb ss gate vout pb vcas hold off driver
xpass vin gate vout 0 vin pass
xdiv vout fb pgfb pgr 0 off divider
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
rload vout 0 {1.2/iload}
.endif
.control
save v(fb) v(vref) v(vout)
tran 100n 300u 0 200n
meas tran fb_avg avg v(fb) from=200u to=300u
meas tran vref_avg avg v(vref) from=200u to=300u
meas tran vout_avg avg v(vout) from=200u to=300u
let offset_mv = (fb_avg - vref_avg)*1000
echo "vout_v = $&vout_avg"
* out of regulation the difference is no offset: print none
if abs(vout_avg - 1.2) < 0.1
  echo "offset_mv = $&offset_mv"
else
  echo "no offset: the output is out of regulation"
end
.endc
.end
