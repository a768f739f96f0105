* Kaudro power-good comparator: VOUT's taps against VREF, a supply-low term and a level shift into dvdd
.subckt pgcomp vin gnd dvdd vref pgfb pgr pb pgok

* input stage: the VREF device against one device on each tap, all on one tail and one well.
* Each tap's device balances the VREF device where their gates are equal, so neither
* comparison needs a switch in the signal path.
* a quarter of the bias unit; 100 um2 devices hold the offset sigma near 0.9 mV at the taps
xmt tail pb vin vin sg13_hv_pmos w=1u l=2u ng=1
xma mirror vref tail tail sg13_hv_pmos w=20u l=5u ng=4
xmbr outr pgr tail tail sg13_hv_pmos w=20u l=5u ng=4
xmbf outf pgfb tail tail sg13_hv_pmos w=20u l=5u ng=4
* long and narrow: strong inversion keeps the mirror's share of the offset small
xmna mirror mirror gnd gnd sg13_hv_nmos w=2u l=40u ng=1
xmnr outr mirror gnd gnd sg13_hv_nmos w=2u l=40u ng=1
xmnf outf mirror gnd gnd sg13_hv_nmos w=2u l=40u ng=1

* supply divider, 8 of 29 rhigh units: vtap reaches VREF at VIN = 1.45 V
xrv29 vin nv28 gnd rhigh w=0.5u l=186u
xrv28 nv28 nv27 gnd rhigh w=0.5u l=186u
xrv27 nv27 nv26 gnd rhigh w=0.5u l=186u
xrv26 nv26 nv25 gnd rhigh w=0.5u l=186u
xrv25 nv25 nv24 gnd rhigh w=0.5u l=186u
xrv24 nv24 nv23 gnd rhigh w=0.5u l=186u
xrv23 nv23 nv22 gnd rhigh w=0.5u l=186u
xrv22 nv22 nv21 gnd rhigh w=0.5u l=186u
xrv21 nv21 nv20 gnd rhigh w=0.5u l=186u
xrv20 nv20 nv19 gnd rhigh w=0.5u l=186u
xrv19 nv19 nv18 gnd rhigh w=0.5u l=186u
xrv18 nv18 nv17 gnd rhigh w=0.5u l=186u
xrv17 nv17 nv16 gnd rhigh w=0.5u l=186u
xrv16 nv16 nv15 gnd rhigh w=0.5u l=186u
xrv15 nv15 nv14 gnd rhigh w=0.5u l=186u
xrv14 nv14 nv13 gnd rhigh w=0.5u l=186u
xrv13 nv13 nv12 gnd rhigh w=0.5u l=186u
xrv12 nv12 nv11 gnd rhigh w=0.5u l=186u
xrv11 nv11 nv10 gnd rhigh w=0.5u l=186u
xrv10 nv10 nv9 gnd rhigh w=0.5u l=186u
xrv9 nv9 vtap gnd rhigh w=0.5u l=186u
xrv8 vtap nv7 gnd rhigh w=0.5u l=186u
xrv7 nv7 nv6 gnd rhigh w=0.5u l=186u
xrv6 nv6 nv5 gnd rhigh w=0.5u l=186u
xrv5 nv5 nv4 gnd rhigh w=0.5u l=186u
xrv4 nv4 nv3 gnd rhigh w=0.5u l=186u
xrv3 nv3 nv2 gnd rhigh w=0.5u l=186u
xrv2 nv2 nv1 gnd rhigh w=0.5u l=186u
xrv1 nv1 gnd gnd rhigh w=0.5u l=186u
* the same ratio in capacitors, large against the string's own, so that vtap follows 1 us
* VIN edges. The top one is 12 % larger to make up for the string's capacitance to ground.
xcvt vin vtap cap_cmim w=26.2u l=26.2u
xcvb vtap gnd cap_cmim w=40u l=40u

* supply comparator: vok is high only while vtap is above VREF, so that it starts low
* an eighth of the unit
xmtv vtail pb vin vin sg13_hv_pmos w=1u l=4u ng=1
xmva vok vref vtail vtail sg13_hv_pmos w=4u l=2u ng=1
xmvb vmirror vtap vtail vtail sg13_hv_pmos w=4u l=2u ng=1
xmnva vok vmirror gnd gnd sg13_hv_nmos w=1u l=10u ng=1
xmnvb vmirror vmirror gnd gnd sg13_hv_nmos w=1u l=10u ng=1

* good: a sixteenth of the unit into two NMOS diodes, unless pulled down. outf (pgfb below
* VREF) always pulls it down, outr (pgr below VREF) only while notgood holds xmsel on, so
* that the flag rises at pgr and falls at pgfb
xmpg good pb vin vin sg13_hv_pmos w=1u l=8u ng=1
* short pull-downs keep outr and outf light, which is what sets the delay near threshold
xmgf good outf gnd gnd sg13_hv_nmos w=1u l=2u ng=1
xmgr good outr nsel gnd sg13_hv_nmos w=1u l=2u ng=1
xmsel nsel notgood gnd gnd sg13_hv_nmos w=1u l=1u ng=1
xmdg good good goodlow gnd sg13_hv_nmos w=1u l=4u ng=1
xmdl goodlow goodlow gnd gnd sg13_hv_nmos w=1u l=4u ng=1

* notgood: the same stage, inverted
xmpn notgood pb vin vin sg13_hv_pmos w=1u l=8u ng=1
xmnn notgood good gnd gnd sg13_hv_nmos w=1u l=1u ng=1
xmdn notgood notgood notgoodlow gnd sg13_hv_nmos w=1u l=4u ng=1
xmdm notgoodlow notgoodlow gnd gnd sg13_hv_nmos w=1u l=4u ng=1
xmoff goodlow notgood gnd gnd sg13_hv_nmos w=1u l=1u ng=1
* goodlow is pulled down directly as well: its diode alone lets go too slowly
xmng2 goodlow outf gnd gnd sg13_hv_nmos w=1u l=1u ng=1

* wake: vlow is vok inverted and holds good low while the supply is low, so that the
* latch always wakes in notgood and the flag then rises only at pgr
xmpl vlow pb vin vin sg13_hv_pmos w=1u l=8u ng=1
xmnl vlow vok gnd gnd sg13_hv_nmos w=1u l=2u ng=1
xmdv vlow vlow vlowd gnd sg13_hv_nmos w=1u l=4u ng=1
xmdw vlowd vlowd gnd gnd sg13_hv_nmos w=1u l=4u ng=1
xmrs good vlow gnd gnd sg13_hv_nmos w=1u l=1u ng=1

* level shift: sixteen times goodlow's current against a weak dvdd pull-up, and only
* while vok is high, so that pgok is low without VIN, bias or a working comparator
xmls shift goodlow nshift gnd sg13_hv_nmos w=4u l=1u ng=1
xmen nshift vok gnd gnd sg13_hv_nmos w=4u l=1u ng=1
xmpu shift gnd dvdd dvdd sg13_hv_pmos w=0.45u l=12u ng=1
xmpi pgok shift dvdd dvdd sg13_hv_pmos w=1u l=0.5u ng=1
xmni pgok shift gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1

* estimated wire loads, until drawn
cw1 tail gnd 10f
cw2 mirror gnd 10f
cw3 outr gnd 10f
cw4 outf gnd 10f
cw5 vtap gnd 10f
cw6 vtail gnd 10f
cw7 vmirror gnd 10f
cw8 vok gnd 10f
cw9 good gnd 10f
cw10 goodlow gnd 10f
cw11 nsel gnd 10f
cw12 notgood gnd 10f
cw13 notgoodlow gnd 10f
cw14 nshift gnd 10f
cw15 shift gnd 10f
cw16 pgok gnd 10f
cw17 vlow gnd 10f
cw18 vlowd gnd 10f
.ends pgcomp
