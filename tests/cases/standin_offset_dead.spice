* Test stand-in with a known answer, not the product: a dead driver whose gate
* output sits at 0 V, so the unity pass device gives 0 V at the output. The loop is
* out of regulation and the bench must print no offset.
.subckt driver vin gnd vref fb ss gate cmb pb vcas hold off
rgate gate gnd 1k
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
