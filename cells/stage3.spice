* Kaudro stage 3: the dynamically biased gate driver
.subckt stage3 vin gnd in gate vcas
* mirror of MN4 by 200, cascoded so that the gate follows VIN
xmn5 nc in gnd gnd sg13_hv_nmos w=200u l=1u ng=20
xmn6 gate vcas nc gnd sg13_hv_nmos w=200u l=0.6u ng=20

* R1, 40 kOhm from VIN to the gate
xr1a vin nr1 gnd rppd w=2u l=76u
xr1b nr1 nr2 gnd rppd w=2u l=76u
xr1c nr2 nr3 gnd rppd w=2u l=76u
xr1d nr3 gate gnd rppd w=2u l=76u

* dynamic bias: MP3 shares the pass device's VSG and switches R2 in at heavy load
xmp3 n3 gate vin vin sg13_hv_pmos w=200u l=0.5u ng=10
xr2 n3 gate gnd rppd w=5u l=34u
.ends stage3
