* Kaudro stage 2: common-source MN3 with diode load MN4, out1 precharge and release detector
.subckt stage2 vin gnd in out2 pb gate hold off vcas ov
* gain stage; MN4 is the unit of stage 3's mirror
xmp4 out2 pb vin vin sg13_hv_pmos w=44u l=2u ng=2
xmn3 out2 in gnd gnd sg13_hv_nmos w=40u l=2u ng=4
xmn4 out2 out2 gnd gnd sg13_hv_nmos w=1u l=1u ng=1

* anti-windup clamp: out1 falls at most about 0.2 V below its working level
xmpc nc1 pb vin vin sg13_hv_pmos w=1u l=8u ng=1
xmnd nc1 nc1 nc2 gnd sg13_hv_nmos w=1u l=2u ng=1
xmnr nc2 nc2 gnd gnd sg13_hv_nmos w=40u l=2u ng=4
* long and weak, so that it leaks under 1 nA into out1 in regulation
xmnf vin nc1 in gnd sg13_hv_nmos w=1u l=10u ng=1

* start-up hold and overshoot: stage 3 off, out1 driven to MN3's VGS at about 20 uA
xmnh out2 hold gnd gnd sg13_hv_nmos w=4u l=1u ng=1
xmnov out2 ov gnd gnd sg13_hv_nmos w=8u l=1u ng=1
xmqb nqb vcas gnd gnd sg13_hv_nmos w=5u l=16u ng=1
xmq nq hold nqb gnd sg13_hv_nmos w=2u l=1u ng=1
* on an overshoot only a third of the current: out1 lands near its level at full load
xmqbv nqbv vcas gnd gnd sg13_hv_nmos w=2u l=16u ng=1
xmqv nq ov nqbv gnd sg13_hv_nmos w=1u l=1u ng=1
xmpq nq nq vin vin sg13_hv_pmos w=4u l=2u ng=1
xmpq2 in nq vin vin sg13_hv_pmos w=48u l=2u ng=6
* three MN3 units at three times the current
xmpr in in nps gnd sg13_hv_nmos w=120u l=2u ng=12
xmps nps hold gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xmpsv nps ov gnd gnd sg13_hv_nmos w=10u l=1u ng=1

* release detector: off rises when MN4 carries under about 10 nA (pass device off)
xmdt off out2 gnd gnd sg13_hv_nmos w=1u l=1u ng=1
xmpdt ndt pb vin vin sg13_hv_pmos w=0.45u l=20u ng=1
* gate on gnd: MPDT sees at most VIN less a threshold
xmpdt2 off gnd ndt vin sg13_hv_pmos w=0.45u l=2u ng=1
* keeps off below 3.3 V for the discharge switch's gate
xmoc vcas vcas off vin sg13_hv_pmos w=1u l=1u ng=1
.ends stage2
