* pgthresh: power-good thresholds, supply-low response and currents of pgcomp on the divider
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.param tramp=10u

* VIN ramps up, falls to 1.3 V and recovers, then falls to 1.0 V
vsup vs 0 pwl(0 0 {tramp} {vdd} 240u {vdd} 241u 1.3 250u 1.3 251u {vdd}
+ 280u {vdd} 281u 1.0 290u 1.0)
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
vdig dvdd 0 {dvdd}

* VOUT slowly up through the rising threshold (0.5 mV/us), then down through the falling one
vout vout 0 pwl(0 1.05 40u 1.05 45u 1.085 125u 1.125 130u 1.098 206u 1.06 210u 1.2 290u 1.2)

xbias vin 0 pb vcas iss hold bias
xdiv vout fb pgfb pgr 0 off divider
voff off 0 0
vpg vin vinpg 0
xpg vinpg 0 dvdd vref pgfb pgr pb pgok pgcomp

.csparam half={dvdd/2}
.control
save v(vout) v(pgok) v(vin) i(vpg) i(vdig)
tran 100n 290u 0 500n

* sentinels, because a failed measure leaves its vector as it was
let vout_rise = -1
let vout_fall = -1
let t13 = -1
let t10 = -1
meas tran vout_rise find v(vout) when v(pgok)=$&half rise=1 from=40u to=126u
meas tran vout_fall find v(vout) when v(pgok)=$&half fall=1 from=126u to=208u
meas tran t13 when v(pgok)=$&half fall=1 from=240u to=250u
meas tran t10 when v(pgok)=$&half fall=1 from=280u to=290u
meas tran iin avg i(vpg) from=220u to=238u
meas tran idig avg i(vdig) from=220u to=238u
meas tran good_before13 min v(pgok) from=220u to=240u
meas tran good_before10 min v(pgok) from=270u to=280u

if vout_rise > 0
  echo "rising_v = $&vout_rise"
end
if vout_fall > 0
  echo "falling_v = $&vout_fall"
end
if vout_rise > 0 and vout_fall > 0
  let hyst_mv = (vout_rise - vout_fall)*1000
  echo "hyst_mv = $&hyst_mv"
end

* each fall counts only from a flag that was good before it
if t13 > 0 and good_before13 > half
  let t_low13_us = (t13 - 240u)*1e6
  echo "t_low13_us = $&t_low13_us"
end
if t10 > 0 and good_before10 > half
  let t_low10_us = (t10 - 280u)*1e6
  echo "t_low10_us = $&t_low10_us"
end
if good_before13 > half
  let iin_ua = iin*1e6
  let idvdd_ua = -idig*1e6
  echo "iin_ua = $&iin_ua"
  echo "idvdd_ua = $&idvdd_ua"
end
.endc
.end
