* Test stand-in with a known answer, not the product: a bias block whose
* reference node nr follows its supply with a 10 us lag. Known answer: the
* target ramps from 0 to 83 mV while v(vin) goes from 0 to 1.5 V
* (T = tramp * 1.5 / vdd), then nr follows through tau; at tmeas = tramp + 20 us
* nr is
*   83 mV (1 - (tau / T)(1 - exp(-T/tau)) exp(-(tmeas - T)/tau)),
* and ibias_ratio is the bracket: 0.937 at tramp = 10 us, vdd = 3.3 V.
* The hierarchy mirrors the product's where the bias bench probes it and sets
* nodes: kaudro > xl (kaudro_loop) > xbias (bias), nets pb, vcas, ss, ng, nst,
* nd1, nd2, nx, vcp, vg2, nga, nrc.
.subckt bias vin gnd pb vcas iss
bt nt gnd v = 0.083*min(max(v(vin), 0)/1.5, 1)   ; target: 83 mV, reached at VIN = 1.5 V
rt nt nr 10k                            ; with ct: tau = 10 us
ct nr gnd 1n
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
