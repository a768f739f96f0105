* Test stand-in with a known answer, not the product: the 60 uA regulator
* with its output rising to 1.1 V in place of 1.2 V (between 20 and 120 us), so
* that the bench's 1.2 V / iload load resistor draws 1.1/1.2 of iload (from vin).
* Known answer: once settled the ground current is 60 uA with or without a load.
.subckt kaudro vin vout vref gnd dvdd pgok
iq vin gnd 60u                          ; the ground current: 60 uA
bo no gnd v = 1.1*min(max(time - 20u, 0)/100u, 1)   ; soft start to an ideal 1.1 V
vam no vout dc 0                        ; ammeter: the output current
fin vin gnd vam 1                       ; the output current drawn from vin
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
