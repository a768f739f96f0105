* Kaudro with both loops open: fb_div to fb_amp (outer loop), vout to cmb (Miller loop)
.subckt kaudro_loop vin vout vref gnd dvdd pgok fb_div fb_amp cmb
xbias vin gnd pb vcas ss hold bias
xdrv vin gnd vref fb_amp ss gate cmb pb vcas hold off driver
* the sense device idles, drain on VIN: the current limit is not built yet
xpass vin gate vout gnd vin pass
xdiv vout fb_div pgfb pgr gnd off divider
xpg vin gnd dvdd vref pgfb pgr pb pgok pgcomp
.ends kaudro_loop
