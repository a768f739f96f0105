* Kaudro feedback divider, 1/3, with the power-good taps, compensation capacitors and the release discharge
.subckt divider vout fb pgfb pgr gnd off
* RF1 (18 units) over RF2 (9 units), 27 equal units of 2u/8.24u
xr27 vout n26 gnd rppd w=2u l=8.24u
xr26 n26 n25 gnd rppd w=2u l=8.24u
xr25 n25 n24 gnd rppd w=2u l=8.24u
xr24 n24 n23 gnd rppd w=2u l=8.24u
xr23 n23 n22 gnd rppd w=2u l=8.24u
xr22 n22 n21 gnd rppd w=2u l=8.24u
xr21 n21 n20 gnd rppd w=2u l=8.24u
xr20 n20 n19 gnd rppd w=2u l=8.24u
xr19 n19 n18 gnd rppd w=2u l=8.24u
xr18 n18 n17 gnd rppd w=2u l=8.24u
xr17 n17 n16 gnd rppd w=2u l=8.24u
xr16 n16 n15 gnd rppd w=2u l=8.24u
xr15 n15 n14 gnd rppd w=2u l=8.24u
xr14 n14 n13 gnd rppd w=2u l=8.24u
xr13 n13 n12 gnd rppd w=2u l=8.24u
xr12 n12 n11 gnd rppd w=2u l=8.24u
xr11 n11 pgfb gnd rppd w=2u l=8.24u
* the tenth unit as nine ninths (nine times as wide), pgr at seven ninths above fb
xr10i pgfb n10h gnd rppd w=18u l=8.195u
xr10h n10h pgr gnd rppd w=18u l=8.195u
xr10g pgr n10f gnd rppd w=18u l=8.195u
xr10f n10f n10e gnd rppd w=18u l=8.195u
xr10e n10e n10d gnd rppd w=18u l=8.195u
xr10d n10d n10c gnd rppd w=18u l=8.195u
xr10c n10c n10b gnd rppd w=18u l=8.195u
xr10b n10b n10a gnd rppd w=18u l=8.195u
xr10a n10a fb gnd rppd w=18u l=8.195u
xr9 fb n8 gnd rppd w=2u l=8.24u
xr8 n8 n7 gnd rppd w=2u l=8.24u
xr7 n7 n6 gnd rppd w=2u l=8.24u
xr6 n6 n5 gnd rppd w=2u l=8.24u
xr5 n5 n4 gnd rppd w=2u l=8.24u
xr4 n4 n3 gnd rppd w=2u l=8.24u
xr3 n3 n2 gnd rppd w=2u l=8.24u
xr2 n2 n1 gnd rppd w=2u l=8.24u
xr1 n1 gnd gnd rppd w=2u l=8.24u

* C2 over RF1, C3 over RF2, C2 RF1 = C3 RF2
xc2 vout fb cap_cmim w=20u l=40u
xc3 fb gnd cap_cmim w=40u l=40u

* discharge while the pass device is off, at most about 4 mA through 300 Ohm
xmsk nsk off gnd gnd sg13_hv_nmos w=20u l=1u ng=4
xrsk vout nsk gnd rppd w=4u l=4.6u
.ends divider
