* The top level of the hand-made SOA test netlist (tests of benches/soa.py).
* Two leaf cells in series under pair: xdut.xa.xm from in to xdut.mid and
* xdut.xb.xm from xdut.mid to out, both gated by ctl.
.param wu=1u
.include soa_cells.spice
.subckt pair n1 n2 n3 gnd
xa n1 mid n3 gnd leaf
; a comment line between a line and its continuation
xb mid
+ n2 n3 gnd
+ leaf
.ends pair
vin in 0 pwl(0 0 1u 3.5)
vctl ctl 0 1
xdut in out ctl 0 pair
rout out 0 1k
.control
save all
tran 1u 3u
set filetype=ascii
write soa.raw
.endc
.end
