* pgsag: the power-good flag through a supply sag to 1.0 V and a power-down, 30 mA, 1 uF
* VIN rises in 10 us, falls in 1 us to 1.0 V at 200 us for 50 us and returns in 1 us,
* then falls from the corner's supply to 0 V in 100 us from 450 us.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0
vsup vs 0 pwl(0 0 10u {vdd} 200u {vdd} 201u 1.0 251u 1.0 252u {vdd} 450u {vdd} 550u 0)
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
rload vout 0 {1.2/iload}

* power-good logic: pgood.sv in Icarus, bridged at dvdd, reset released 5 us after
* dvdd. The 1 MHz clock (1 ns edges, first rise at 0.5 us) comes from a digital
* oscillator straight into the logic: an analog clock's edges cut the analog time
* step four times a microsecond
vctl nctl 0 0.5
aclk nctl clk_d clock
.model clock d_osc cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n
vrst rst_n 0 pwl(0 0 5u 0 5.001u {dvdd})
.model pgin adc_bridge in_low={dvdd/2} in_high={dvdd/2}
.model pgout dac_bridge out_low=0 out_high={dvdd}
.model pgood d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pgood.vvp"]
apgin [rst_n pgok] [rst_n_d pgok_d] pgin
apgood [clk_d rst_n_d pgok_d] [pg_d] pgood
apgout [pg_d] [pg] pgout

.control
save v(vin) v(vout) v(pgok) v(pg) v(dvdd) i(vsup)
* steps of at most 100 ns: the logic's precision, so a rejected step is no time reversal
tran 50n 580u 0 100n
let half = v(dvdd)[0]/2
let pg_high = v(pg) gt half

* sag: how long pg stays high once VOUT is below the top of the falling window (1.092 V)
let in_sag = (time gt 200e-6)*(time lt 252e-6)
let below = (v(vout) lt 1.092)*in_sag
if vecmax(below) > 0
  let t_cross = vecmin(time + 1*(1 - below))
  let sag_fall_us = vecmax((time - t_cross)*below*pg_high)*1e6
  echo "sag_fall_us = $&sag_fall_us"
end

* recovery: pg high again after VIN is back, before the power-down
let back = pg_high*(time gt 252e-6)*(time lt 450e-6)
if vecmax(back) > 0
  let sag_recover_us = vecmin(time + 1*(1 - back))*1e6 - 252
  echo "sag_recover_us = $&sag_recover_us"
end

* power-down: VIN where pg goes low, if it was high when VIN began to fall
let down = (1 - pg_high)*(time ge 450e-6)
if vecmax(pg_high*(time ge 449e-6)*(time le 450e-6)) > 0
  let t_low = vecmin(time + 1*(1 - down))
  let down_vin_v = vecmax(v(vin)*(time ge t_low))
  echo "down_vin_v = $&down_vin_v"
end

* the whole run: the lowest VOUT while pg is high
if vecmax(pg_high) > 0
  let vout_pg_min_v = vecmin(v(vout) + 10*(1 - pg_high))
  echo "vout_pg_min_v = $&vout_pg_min_v"
end
.endc
.end
