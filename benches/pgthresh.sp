* pgthresh: power-good thresholds, supply-low response and currents of pgcomp on the divider
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.param tramp=10u

* VIN ramps up, falls to 1.3 V and recovers, falls to 1.0 V and wakes with VOUT between
* the thresholds, then falls to 1.3 V again with VOUT between them and the flag good
vsup vs 0 pwl(0 0 {tramp} {vdd} 720u {vdd} 721u 1.3 730u 1.3 731u {vdd}
+ 760u {vdd} 761u 1.0 780u 1.0 {780u+tramp} {vdd} 850u {vdd} 851u 1.3 860u 1.3 861u {vdd} 920u {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
vdig dvdd 0 {dvdd}

* VOUT up through the rising window and down through the falling one at 0.1 mV/us,
* slow against the comparator's delay near its threshold; then at 1.09 V for the wakes
vout vout 0 pwl(0 1.05 40u 1.05 45u 1.088 365u 1.12 370u 1.125 375u 1.096 695u 1.064
+ 700u 1.2 762u 1.2 764u 1.09 820u 1.09 822u 1.2 840u 1.2 842u 1.09 920u 1.09)

xbias vin 0 pb vcas iss hold bias
xdiv vout fb pgfb pgr 0 off divider
voff off 0 0
vpg vin vinpg 0
xpg vinpg 0 dvdd vref pgfb pgr pb pgok pgcomp

.csparam half={dvdd/2}
.control
save v(vout) v(pgok) v(vin) i(vpg) i(vdig)
tran 100n 920u 0 500n

* sentinels, because a failed measure leaves its vector as it was
let vout_rise = -1
let vout_fall = -1
let t13 = -1
let t10 = -1
let pg_wake_max = -1
let pg_wake13_max = -1
meas tran vout_rise find v(vout) when v(pgok)=$&half rise=1 from=40u to=366u
meas tran vout_fall find v(vout) when v(pgok)=$&half fall=1 from=366u to=698u
meas tran t13 when v(pgok)=$&half fall=1 from=720u to=730u
meas tran t10 when v(pgok)=$&half fall=1 from=760u to=770u
meas tran iin avg i(vpg) from=705u to=718u
meas tran idig avg i(vdig) from=705u to=718u
meas tran good_before13 min v(pgok) from=705u to=720u
meas tran pg_wake_max max v(pgok) from=780u to=820u
meas tran pg_wake13_max max v(pgok) from=861u to=920u
meas tran good_before_wake13 min v(pgok) from=845u to=850u
meas tran good_before10 min v(pgok) from=740u to=760u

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
  let t_low13_us = (t13 - 720u)*1e6
  echo "t_low13_us = $&t_low13_us"
end
if t10 > 0 and good_before10 > half
  let t_low10_us = (t10 - 760u)*1e6
  echo "t_low10_us = $&t_low10_us"
end
if good_before13 > half
  let iin_ua = iin*1e6
  let idvdd_ua = -idig*1e6
  echo "iin_ua = $&iin_ua"
  echo "idvdd_ua = $&idvdd_ua"
end
* the wakes: VIN back from 1.0 V, and from 1.3 V, with VOUT between the thresholds, each
* after a flag that was good; it must stay low, because VOUT has not passed the rising
* threshold since the supply was low
if pg_wake_max > -1 and good_before10 > half and pg_wake13_max > -1 and good_before_wake13 > half
  let pg_wake = (pg_wake_max gt half) or (pg_wake13_max gt half)
  echo "pg_wake = $&pg_wake"
end
.endc
.end
