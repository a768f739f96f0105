* kaudro_loop: every block of Kaudro wired, with both loops open for the
* loop-gain bench.
* Ports: vin vout vref gnd fb_div fb_amp cmb
*   fb_div: the divider's tap; fb_amp: stage 1's feedback input (the outer loop).
*   cmb: Cm's lower plate (the Miller loop); the regulator ties it to vout.
* kaudro ties fb_div to fb_amp and cmb to vout; the stability bench breaks the
* loops here and nowhere else.
.subckt kaudro_loop vin vout vref gnd fb_div fb_amp cmb
xbias vin gnd pb vcas ss bias
xdrv vin gnd vref fb_amp ss gate cmb pb vcas driver
xpass vin gate vout pass
xdiv vout fb_div gnd divider
.ends kaudro_loop
