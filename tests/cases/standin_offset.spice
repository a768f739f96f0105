* Test stand-in with a known answer, not the product: the driver as an ideal
* amplifier (gain 1e6) with a +2 mV offset at its reference input, driving a unity
* pass device into a divider of 800k and 400k. The loop settles with
* v(fb) = v(vref) + 2 mV (less 1.2 uV of gain error), so offset_mv = 2.0, and the
* output at 3 * 0.402 V = 1.206 V is in regulation.
.subckt driver vin gnd vref fb ss gate cmb pb vcas hold off
vos nref vref 2m
eamp gate gnd nref fb 1e6
rss ss gnd 1g
rpb pb gnd 1g
rvc vcas gnd 1g
.ends driver
.subckt bias vin gnd pb vcas iss hold
rpb pb vin 1meg
rvc vcas gnd 1meg
rss iss gnd 1meg
.ends bias
.subckt pass vin gate vout gnd isense
ebuf nb 0 gate 0 1
rbuf nb vout 0.01
.ends pass
.subckt divider vout fb pgfb pgr gnd off
rtop vout fb 800k
rbot fb gnd 400k
.ends divider
