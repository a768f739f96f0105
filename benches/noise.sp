* noise: output noise density at 10 kHz, 30 mA, 1 uF, from .noise on the transistors
* The reference and its 1 kOhm source resistance are noiseless here (noisy=0), so
* the figure is the regulator's own noise. Load: a current sink (noiseless).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd} ac 1
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k noisy=0
xdut vin vout vref 0 kaudro
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
iload vout 0 {iload}
.endif
.control
op
noise v(vout) vsup lin 1 10k 10k 1
let vn_10k_nv = onoise_spectrum*1e9
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
