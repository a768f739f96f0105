* startup: VIN ramps 0 -> vdd in tramp; the output must settle within 2% of 1.2 V
* within 100 us of the ramp's start and never exceed 1.32 V.
* t_settle_us: the last time the output is outside 1.2 V +- 2% (from t = 0, the
* start of the ramp). vout_peak_v: the highest output over the whole run.
* Load: a resistor of 1.2 V / iload (none at iload = 0: the divider alone).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=0 cout=1u esr=0 tramp=10u
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 dvdd pgok kaudro
vdvdd dvdd 0 {dvdd}
cout vout nesr {cout}
resr nesr 0 {esr+1u}
.if (iload > 0)
rload vout 0 {1.2/iload}
.endif
* the run's length for the control block
.csparam tstop = {tramp + 400u}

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
* every node is saved: the safe-operating-area script reads them all
save all
* run 400 us past the end of the ramp; one analysis only, because the logic's
* Icarus simulation cannot be restarted once an operating point has run it
* steps of at most 100 ns: the logic's precision, so a rejected step is no time reversal
tran 50n $&tstop 0 100n
let bad = abs(v(vout) - 1.2) gt 0.024
let t_settle_us = vecmax(time*bad)*1e6
let vout_peak_v = vecmax(v(vout))
let vout_end_v = v(vout)[length(v(vout))-1]
let iin_peak_ma = vecmax(-i(vsup))*1000
echo "t_settle_us = $&t_settle_us"
echo "vout_peak_v = $&vout_peak_v"
echo "vout_end_v = $&vout_end_v"
echo "iin_peak_ma = $&iin_peak_ma"

* the flag: its first rise from the ramp's start, how long VOUT had been above the top of
* the rising window (1.116 V) by then, and the lowest VOUT while it is high
let half = v(dvdd)[0]/2
let pg_high = v(pg) gt half
if vecmax(pg_high) > 0
  let pg_rise_us = vecmin(time + 1*(1 - pg_high))*1e6
  let low_before = (v(vout) lt 1.116)*(time lt pg_rise_us*1e-6)
  let pg_delay_us = pg_rise_us - vecmax(time*low_before)*1e6
  let vout_pg_min_v = vecmin(v(vout) + 10*(1 - pg_high))
  echo "pg_rise_us = $&pg_rise_us"
  echo "pg_delay_us = $&pg_delay_us"
  echo "vout_pg_min_v = $&vout_pg_min_v"
end
set filetype=binary
write soa.raw
* the waveforms for the datasheet, after soa.raw so that it keeps only the circuit's vectors
let iin = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(vout) iin v(pgok) v(pg)
.endc
.end
