* Test stand-in with a known answer, not the product: a regulator of known
* ground current. Known answer: 60 uA from vin to gnd, plus exactly the output
* current (drawn from vin, as a pass device does). The output rises from 0 to an
* ideal 1.2 V between 20 and 120 us (a soft start that charges the bench's 1 uF
* with 12 mA, also from vin), then holds: once settled the ground current is
* 60 uA with or without a load, while an average from t = 0 would hold 3 mA more.
.subckt kaudro vin vout vref gnd dvdd pgok
iq vin gnd 60u                          ; the ground current: 60 uA
bo no gnd v = 1.2*min(max(time - 20u, 0)/100u, 1)   ; soft start to an ideal 1.2 V
vam no vout dc 0                        ; ammeter: the output current
fin vin gnd vam 1                       ; the output current drawn from vin
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro
