* passdrive: the pass device's current at VSG 1.13 V, VSD 0.28 V, the dropout's operating point
.include ../cells/pass.spice
vsup vin 0 {vdd}
vg gate 0 {vdd-1.13}
vo vout 0 {vdd-0.28}
* the sense drain at 0 V, so the sense device conducts; its current is not in id_ma
vsn isense 0 0
xpass vin gate vout 0 isense pass
.control
op
let id_ma = i(vo)*1000
echo "id_ma = $&id_ma"
.endc
.end
