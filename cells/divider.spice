* Kaudro feedback divider, 1/3, with its compensation capacitors and the release discharge
.subckt divider vout fb gnd off
* RF1 (four units) over RF2 (two units)
xr1a vout n1 gnd rppd w=2u l=38u
xr1b n1 n2 gnd rppd w=2u l=38u
xr1c n2 n3 gnd rppd w=2u l=38u
xr1d n3 fb gnd rppd w=2u l=38u
xr2a fb n4 gnd rppd w=2u l=38u
xr2b n4 gnd gnd rppd w=2u l=38u

* C2 over RF1, C3 over RF2, C2 RF1 = C3 RF2
xc2 vout fb cap_cmim w=20u l=40u
xc3 fb gnd cap_cmim w=40u l=40u

* discharge while the pass device is off, at most about 4 mA through 300 Ohm
xmsk nsk off gnd gnd sg13_hv_nmos w=20u l=1u ng=4
xrsk vout nsk gnd rppd w=4u l=4.6u
.ends divider
