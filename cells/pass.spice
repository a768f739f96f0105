* Kaudro pass device
.subckt pass vin gate vout
* 10 mm in 500 fingers of 20 um, as it will be drawn
xmp vout gate vin vin sg13_hv_pmos w=10000u l=0.5u ng=500
.ends pass
