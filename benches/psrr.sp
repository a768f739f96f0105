* psrr: supply rejection at the pins, 30 mA, 1 uF
* AC on the supply behind its 0.1 Ohm; the load sinks iload.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd} ac 1
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
* the load: iload drawn only once the rail is up, as a real load; an ideal sink
* drags an unpowered output negative and leaves Newton no path to regulation
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.1)

.control
* When Newton, gmin and source stepping all fail, ngspice falls back to a transient;
* make that a whole start-up (500 us) so that it ends settled.
optran 1 1 1 1u 500u 0
save v(vin) v(vout)
op
let vout_op_v = v(vout)
* The regulator has a second DC solution with its bias off, and Newton's path to
* the running one is fragile at ss, -40 C: retry with weaker shunts first.
if vout_op_v < 1.176 | vout_op_v > 1.224
  option rshunt=1e10
  op
  let vout_op_v = v(vout)
end
if vout_op_v < 1.176 | vout_op_v > 1.224
  option rshunt=1e11
  op
  let vout_op_v = v(vout)
end
echo "vout_op_v = $&vout_op_v"

* a small-signal figure means nothing unless the loop is in regulation
if vout_op_v >= 1.176 & vout_op_v <= 1.224
  ac dec 20 100 10meg
  let ps = 20*log10(abs(v(vin)/v(vout)))
  meas ac psrr_20k_db find ps at=20k
  meas ac psrr_1m_db find ps at=1meg
  * the curve for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt ps
else
  echo "note: output at the operating point outside 1.176 to 1.224 V, so no rejection figure"
end
.endc
.end
