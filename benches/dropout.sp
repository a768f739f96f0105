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
let vref0 = v(vout)[0]
let vlim = 0.98*vref0
meas dc vin_do find v(vin) when v(vout)=vlim fall=1
meas dc vout_do find v(vout) when v(vout)=vlim fall=1
let vdo_mv = (vin_do - vout_do)*1000
echo "vout_head_v = $&vref0"
echo "vdo_mv = $&vdo_mv"
set filetype=ascii
write soa.raw
.endc
.end
