* Test stand-in with a known answer, not the product: a bias block stuck at
* zero current. Known answer: nr sits at 0 V in the operating point and in the
* transient, so the bias bench must print no ibias_ratio (0/0 cannot pass).
* The hierarchy mirrors the product's where the bias bench probes it and sets
* nodes: kaudro > xl (kaudro_loop) > xbias (bias), nets pb, vcas, ss, ng, nst,
* nd1, nd2, nx, vcp, vg2, nga, nrc.
.subckt bias vin gnd pb vcas iss
rnr nr gnd 83k                          ; no current: nr at 0 V
rpb pb gnd 1meg                         ; the bench's nodeset nets, held at 0 V: no role here
rvcas vcas gnd 1meg
riss iss gnd 1meg
rng ng gnd 1meg
rnst nst gnd 1meg
rnd1 nd1 gnd 1meg
rnd2 nd2 gnd 1meg
rnx nx gnd 1meg
rvcp vcp gnd 1meg
rvg2 vg2 gnd 1meg
rnga nga gnd 1meg
rnrc nrc gnd 1meg
.ends bias
.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
xbias vin gnd pb vcas ss bias
ro vout gnd 1meg                        ; output not driven: the bias bench reads nr alone
rd1 vout fb_div 200k                    ; a divider, so that fb is not left floating
rd2 fb_div gnd 100k
rfa fb_amp gnd 1meg
* power-good flag: an ideal threshold at 1.1 V
bpgok pgok gnd v = v(vout) > 1.1 ? v(dvdd) : 0
.ends kaudro_loop
.subckt kaudro vin vout vref gnd dvdd pgok
xl vin vout vref gnd dvdd pgok fb fb vout kaudro_loop
.ends kaudro
