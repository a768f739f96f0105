* Kaudro pass device
.subckt pass vin gate vout gnd isense
* 10 mm in 50 fingers of 200 um, as drawn
xmp vout gate vin vin sg13_hv_pmos w=10000u l=0.5u ng=50
* current sense
* 10 um, because a whole 200 um finger would draw 1/50 of the load current
xmsn isense gate vin vin sg13_hv_pmos w=10u l=0.5u ng=1
* VOUT's ESD diodes: to VIN and from GND
xdvdd vin vout gnd diodevdd_2kv
xdvss vin vout gnd diodevss_2kv
.ends pass
