* dropout: input-output difference at 30 mA where the output has fallen 2% below
* its value with 1 V of headroom (VIN = 2.2 V).
* A slow transient rather than a .dc sweep (see the accuracy bench for why): VIN
* ramps 0 -> vdd (the corner's supply) in 10 us and the regulator starts there,
* VIN moves to 2.2 V by 150 us and the output settles (the head value is the
* output averaged over 200 to 250 us), then VIN ramps down from 2.2 to 1.0 V over
* 2 ms (0.6 mV/us, quasi-static against the loop). vdo_mv is VIN less the
* output at the first point where the output is below 98% of the head value,
* interpolated with the point before it.
* Load: a current sink of iload with 0.1 V of compliance (it draws iload above
* 0.1 V at the output and falls to 0 at 0 V, as a real sink does).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 pwl(0 0 10u {vdd} 100u {vdd} 150u 2.2 250u 2.2 2250u 1.0)
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout 0 {cout}
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.1)
.control
* every node is saved: the safe-operating-area script reads them all
save all
tran 100n 2250u 0 1u
meas tran vref0 avg v(vout) from=200u to=250u
let vlim = 0.98*vref0
echo "vout_head_v = $&vref0"
* the first point after 250 us where the output is below vlim
let n = length(v(vout))
let k = 0
let i = 1
while i < n
  if time[i] > 250e-6
    if v(vout)[i] < vlim
      let k = i
      break
    end
  end
  let i = i + 1
end
if k > 0
  let f = (vlim - v(vout)[k-1])/(v(vout)[k] - v(vout)[k-1])
  let vin_do = v(vin)[k-1] + f*(v(vin)[k] - v(vin)[k-1])
  let vdo_mv = (vin_do - vlim)*1000
  echo "vin_do_v = $&vin_do"
  echo "vdo_mv = $&vdo_mv"
else
  echo "note: the output never fell 2% over the ramp: no dropout figure"
end
set filetype=binary
write soa.raw
* the curve for the datasheet, against time: VIN first falls from the corner's supply
set wr_singlescale
set wr_vecnames
wrdata dropout.txt v(vin) v(vout)
.endc
.end
