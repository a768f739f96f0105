* Test stand-in with a known answer, not the product: the driver's nodes as ideal sources.
* Known answer: vout = 3 vref (1.2 V at both loads), the gate 0.5 V below VIN, out1 = 2 vref and
* out2 = -3.5 out1, so stage 2's gain is 3.5 (7 against vref, which would show a wrong reference).
.subckt kaudro vin vout vref gnd dvdd pgok
xl vin vout vref gnd standin_loop
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro

.subckt standin_loop vin vout vref gnd
ev vout gnd vref gnd 3
bg gate gnd v = v(vin) - 0.5
xdrv vref gnd standin_driver
.ends standin_loop

.subckt standin_driver vref gnd
e1 out1 gnd vref gnd 2
e2 out2 gnd out1 gnd -3.5
.ends standin_driver
