* The leaf cells of the hand-made SOA test netlist (tests of benches/soa.py).
* leaf: one hv NMOS between top and bot, and a kit resistor beside it (skipped).

.SUBCKT leaf top bot ctl gnd
* the device, written over a continuation line with an inline comment
XM top ctl bot gnd Sg13_HV_nmos w = {wu * 2}
+ l=1u ng=1 $ length and fingers
xr top bot gnd rppd w=2u l=10u ; a kit part that carries no rating here
cw top gnd 1f
.ENDS leaf
