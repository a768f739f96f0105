* opt: the driver's operating point at no load and at 30 mA
* Figure names end in their load (_0 or _30m); the row stage2_gain_30m reads a2_30m.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd}
rsup vs vin 0.1
vref vr 0 dc 0.4 ac 1
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout 0 {cout}
* the load: iload drawn only once the rail is up, as a real load; an ideal sink
* drags an unpowered output negative and leaves Newton no path to regulation
vil nil 0 dc 0
bload vout 0 i = v(nil)*min(1, max(v(vout), 0)/0.1)

.control
* When Newton, gmin and source stepping all fail, ngspice falls back to a transient;
* make that a whole start-up (500 us) so that it ends settled.
optran 1 1 1 1u 500u 0
foreach il 0 30m
  alter vil dc=$il
  op
  let vout_op = v(vout)
  * the same retries as the small-signal benches
  if vout_op < 1.176 | vout_op > 1.224
    option rshunt=1e10
    op
    let vout_op = v(vout)
  end
  if vout_op < 1.176 | vout_op > 1.224
    option rshunt=1e11
    op
    let vout_op = v(vout)
  end
  echo "vout_op_v_$il = $&vout_op"

  if vout_op >= 1.176 & vout_op <= 1.224
    let vsg_mv = (v(vin) - v(xdut.xl.gate))*1000
    echo "vsg_mv_$il = $&vsg_mv"
    * stage 2's gain from node voltages alone, so that it also reads an extracted driver
    ac lin 1 10 10
    let a2 = abs(v(xdut.xl.xdrv.out2)/v(xdut.xl.xdrv.out1))
    echo "a2_$il = $&a2"
  else
    echo "note: output at the operating point outside 1.176 to 1.224 V at $il A, so no figure at that load"
  end
end
.endc
.end
