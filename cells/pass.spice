* pass: Kaudro's pass device, one sg13_hv_pmos between VIN and VOUT.
* Ports: vin gate vout
*
* Sizing (architecture, Blocks: pass; design review DR2, DR10):
*   W = 10 mm, L = 0.5 um: the shortest L rated for VSG up to 3.3 V on the PMOS.
*   At ss, -40 C it carries about 50 mA at VSG 1.13 V, VSD 0.28 V (>= 36 mA for the
*   300 mV dropout), and at 30 mA, VIN 1.6 V it is still saturated (gds 5 to 8 mS
*   against gm 0.15 to 0.19 S over the corners).
*   500 fingers of 20 um, as it will be drawn, so the junction areas follow ng.
*   Gate capacitance: about 7 pF at no load (subthreshold), 15 pF at 30 mA; it enters
*   the gate pole of stage 3 at every load.
.subckt pass vin gate vout
xmp vout gate vin vin sg13_hv_pmos w=10000u l=0.5u ng=500
.ends pass
