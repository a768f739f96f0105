* regulate: Kaudro powers up from its supply and holds its output, 30 mA, 1 uF
* ripple_mv is the peak-to-peak output in steady operation, so it shows any oscillation.
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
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
save v(vout) v(pg) v(dvdd)
* steps of at most 100 ns: the logic's precision, so a rejected step is no time reversal
tran 100n 300u 0 100n
meas tran vout_v avg v(vout) from=200u to=300u
meas tran vmax max v(vout) from=200u to=300u
meas tran vmin min v(vout) from=200u to=300u
let ripple_mv = (vmax - vmin)*1000
echo "ripple_mv = $&ripple_mv"
* the flag at the end, as a logic level
let last = length(v(pg)) - 1
let pg_end = v(pg)[last] gt v(dvdd)[last]/2
echo "pg_end = $&pg_end"
.endc
.end
