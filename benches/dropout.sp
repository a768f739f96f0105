* dropout: input-output difference at 30 mA where the output has fallen 2% below
* its value with 1 V of headroom (VIN = 2.2 V). .dc of VIN downwards from 2.2 V.
* Load: a current sink of iload with 0.1 V of compliance (it draws iload above
* 0.1 V at the output and falls to 0 at 0 V, as a real sink does), so that the
* sweep's end below dropout does not drive the output negative.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
.param vhead=2.2
vsup vs 0 dc {vdd}
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
cout vout 0 {cout}
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.1)
.control
* every node is saved: the safe-operating-area script reads them all
save all
dc vsup 2.2 1.0 -0.002
* the first point of the downward sweep where the output is below 98% of its value
* at 2.2 V, interpolated with the point before it (a loop, not meas: ngspice's
* meas misplaces a crossing on a decreasing sweep)
let vref0 = v(vout)[0]
let vlim = 0.98*vref0
echo "vout_head_v = $&vref0"
let n = length(v(vout))
let k = 0
let i = 1
while i < n
  if v(vout)[i] < vlim
    let k = i
    break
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
  echo "note: the output never fell 2% over the sweep: no dropout figure"
end
set filetype=ascii
write soa.raw
.endc
.end
