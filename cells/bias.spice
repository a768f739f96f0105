* Kaudro bias: PTAT plus CTAT current reference, cascode bias, start-up, hold and soft start
.subckt bias vin gnd pb vcas iss hold

* beta multiplier, K = 8 in the NMOS pair; MP1 is the 4u/2u unit that every pb source copies
xmp1 pb pb vin vin sg13_hv_pmos w=4u l=2u ng=1
xmp2 nd1 pb vin vin sg13_hv_pmos w=4u l=2u ng=1
xmp2c ng vcp nd1 vin sg13_hv_pmos w=8u l=1u ng=1
xmn1 ng ng gnd gnd sg13_hv_nmos w=10u l=4u ng=1
xmn2 nd2 ng nr gnd sg13_hv_nmos w=80u l=4u ng=8
xmn2c nx vcas nd2 gnd sg13_hv_nmos w=20u l=1u ng=2
* drop device: no NMOS on pb sees more than 1.5 V, where impact ionisation moves the current
xmn2d pb vg2 nx gnd sg13_hv_nmos w=4u l=1u ng=1
xr1 nr nr1 gnd rppd w=1u l=150u
xr2 nr1 nr2 gnd rppd w=1u l=150u
xr3 nr2 nr3 gnd rppd w=1u l=150u
xr4 nr3 gnd gnd rppd w=1u l=150u

* CTAT part: MNA's VGS held across R2 by the follower MNF
xmpa nga pb vin vin sg13_hv_pmos w=1u l=4u ng=1
* deep weak inversion, so that its VGS fits under pb at VIN = 1.6 V, ss, -40 C
xmna nga nrc gnd gnd sg13_hv_nmos w=80u l=1u ng=8
xmnf nx nga nrc gnd sg13_hv_nmos w=16u l=1u ng=2
xr5 nrc nr5 gnd rppd w=1u l=1050u
xr6 nr5 nr6 gnd rppd w=1u l=1050u
xr7 nr6 nr7 gnd rppd w=1u l=1050u
xr8 nr7 gnd gnd rppd w=1u l=1050u

* pb follows VIN: CPB against fast steps, CN cancels pb's ripple at 20 kHz (re-tune after layout)
xcpb pb vin cap_cmim w=15u l=15u
xcn nr vin cap_cmim w=4.9u l=4.9u

* cascode gates
xmpb vcp vcp vin vin sg13_hv_pmos w=1u l=16u ng=1
xmnb vcp ng gnd gnd sg13_hv_nmos w=2.5u l=4u ng=1
xmpg vg2 pb vin vin sg13_hv_pmos w=1u l=2u ng=1
xmpf gnd vcas vg2 vin sg13_hv_pmos w=1u l=1u ng=1

* vcas, an NMOS threshold plus 0.5 V
xmpc vcas pb vin vin sg13_hv_pmos w=4u l=2u ng=1
xmnc vcas vcas gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xccas vcas gnd cap_cmim w=25u l=25u

* start-up: nst is high while the reference is off
xmpu1 npu vcas vin vin sg13_hv_pmos w=0.45u l=400u ng=1
* holds npu when MPU1's gate charge empties into it as vcas rises
xcpu npu vin cap_cmim w=27u l=27u
xmpu2 nst gnd npu vin sg13_hv_pmos w=0.45u l=10u ng=1
* a defined sink for npu once MPU1 is off
xmlk npu ng gnd gnd sg13_hv_nmos w=0.45u l=100u ng=1
xmdet nst ng gnd gnd sg13_hv_nmos w=2u l=4u ng=1
* holds nst low while the reference runs, against a VIN step coupled through CK
xmnl nst vcas gnd gnd sg13_hv_nmos w=1u l=1u ng=1
xck nst vin cap_cmim w=18u l=18u
xmsu pb nst gnd gnd sg13_hv_nmos w=1u l=1u ng=1
xmsu2 vcp nst gnd gnd sg13_hv_nmos w=1u l=1u ng=1
xmdis iss nst gnd gnd sg13_hv_nmos w=10u l=1u ng=1

* hold: high from the reference's start until dly passes MNI's threshold, about 2 us
xmpd dly pb vin vin sg13_hv_pmos w=1u l=4u ng=1
xcdly dly gnd cap_cmim w=18u l=18u
xmdr dly nst gnd gnd sg13_hv_nmos w=2u l=1u ng=1
xmph nph pb vin vin sg13_hv_pmos w=1u l=4u ng=1
* gate on gnd: MPH sees at most VIN less a threshold
xmph2 hold gnd nph vin sg13_hv_pmos w=1u l=1u ng=1
xmni hold dly gnd gnd sg13_hv_nmos w=2u l=1u ng=1
* dly and hold stop near vcas + 1 V, below the 3.3 V that their gates are rated for
xmdc vcas vcas dly vin sg13_hv_pmos w=1u l=1u ng=1
xmhc vcas vcas hold vin sg13_hv_pmos w=1u l=1u ng=1
xmdis2 iss hold gnd gnd sg13_hv_nmos w=4u l=1u ng=1

* soft start, an eighth of the unit into 3.2 pF
xmss nss pb vin vin sg13_hv_pmos w=1u l=4u ng=1
xmss2 iss gnd nss vin sg13_hv_pmos w=1u l=1u ng=1
xcss iss gnd cap_cmim w=46u l=46u
* ss stops at two NMOS VGS, so that no device across it sees more than 3.3 V
xmcl1 iss iss ncl gnd sg13_hv_nmos w=1u l=4u ng=1
xmcl2 ncl ncl gnd gnd sg13_hv_nmos w=1u l=4u ng=1

* estimated wire loads, until drawn
cw1 ng gnd 10f
cw2 nr gnd 10f
cw3 nr1 gnd 10f
cw4 nr2 gnd 10f
cw5 nr3 gnd 10f
cw6 nst gnd 10f
cw7 nss gnd 10f
cw8 npu gnd 10f
cw9 ncl gnd 10f
cw10 nd1 gnd 10f
cw11 nd2 gnd 10f
cw12 nx gnd 10f
cw13 vcp gnd 10f
cw14 vg2 gnd 10f
cw15 nga gnd 10f
cw16 nrc gnd 10f
cw17 nr5 gnd 10f
cw18 nr6 gnd 10f
cw19 nr7 gnd 10f
cw20 dly gnd 10f
cw21 hold gnd 10f
cw22 nph gnd 10f
.ends bias
