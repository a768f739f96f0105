* Kaudro stage 1: PMOS input pair with NMOS mirror, soft start, headroom hold and overshoot comparator
.subckt stage1 vin gnd inp inn ss out1 pb ov
* tail, three bias units
xmp0 tail pb vin vin sg13_hv_pmos w=12u l=2u ng=2

* input pair on its own well (bulk on tail); inn is fb, on the diode side
xmp1 d1 inn tail tail sg13_hv_pmos w=16u l=5u ng=4
xmp2 out1 inp tail tail sg13_hv_pmos w=16u l=5u ng=4
* soft start beside inp: the lower of inp and ss sets the output
xmp3 out1 ss tail tail sg13_hv_pmos w=16u l=5u ng=4

* mirror: wide, so that its VGS stays below the tail with both inputs near 0 V at start-up
xmn1 d1 d1 gnd gnd sg13_hv_nmos w=32u l=10u ng=4
xmn2 out1 d1 gnd gnd sg13_hv_nmos w=32u l=10u ng=4

* headroom hold: a replica of the inp half keeps out1 high until the tail can regulate
xmp5 tr pb vin vin sg13_hv_pmos w=2u l=2u ng=1
xmp6 na inp tr tr sg13_hv_pmos w=4u l=5u ng=1
xmn7 na na gnd gnd sg13_hv_nmos w=1u l=20u ng=1
* 60 % of the replica's current: na stays low until the replica's tail is nearly saturated
xmp11 nl pb vin vin sg13_hv_pmos w=1.2u l=2u ng=1
xmn11 nl nl gnd gnd sg13_hv_nmos w=1u l=4u ng=1
xmn12 na nl gnd gnd sg13_hv_nmos w=1u l=4u ng=1
xmp10 out1 na tail tail sg13_hv_pmos w=4u l=5u ng=1

* overshoot comparator: ov rises once fb passes VREF by 19 to 28 mV (the output 1.26 to 1.28 V)
xmpv0 tv pb vin vin sg13_hv_pmos w=16u l=2u ng=2
* the fb device is 1.25 times wider: the offset that keeps ov low in regulation
xmpva dva inn tv tv sg13_hv_pmos w=10u l=2u ng=2
xmpvb ov inp tv tv sg13_hv_pmos w=8u l=2u ng=2
* weak inversion, so that ov rests within about 60 mV of ground in regulation
xmnva dva dva gnd gnd sg13_hv_nmos w=8u l=1u ng=1
xmnvb ov dva gnd gnd sg13_hv_nmos w=8u l=1u ng=1
.ends stage1
