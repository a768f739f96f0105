# Kaudro: review table

The findings of the design review of the plan (one round, three readings, twelve
findings; "Kaudro: design review of the plan"), each with the run or test that
answers it in this project and its status. Figures are from the schematic
(transistors with estimated wire loads), from the whole `signoff run
signoff/kaudro.toml` of 2026-12-24 whose table stands in the README, unless a line
names another run. "Met" means the run's figure holds its limit at every corner
listed; nothing here is from the model or an extracted layout, which do not exist
yet.

| id | finding (short) | run or test that answers it | status |
|---|---|---|---|
| DR1 | outer crossover must sit below P2 / 2.2 at no load, 2.7 uF | stability bench, row phase_margin at iload 0, cout 2.7u, every corner | met: outer loop 56.4 deg at tt, 47.8 deg at ff_hot (the binding case) |
| DR2 | PSRR at 20 kHz is the Miller loop's gm2''/gds4, with a saturated pass device | psrr bench, row psrr_20k at vdd 1.6 and 3.6, every corner | met: 52.6 dB at tt, 1.6 V; 50.4 dB ss_cold, 49.3 dB ss_hot at 1.6 V |
| DR3 | with a fixed I2 the Miller loop can't be compensated at heavy load | stability bench at 30 mA, 0.3 uF and the switch-over loads (row phase_margin); opt bench (stage 2's currents) | met: Miller loop 61.8 deg at tt, 55.4 deg at ss_hot (30 mA, 0.3 uF). Answered with a fixed I2 and no load-tracking part: stage 3 draws about 0.45 mA at 30 mA (MP3 and R2), N I2 covers it (see doc/design_review.rst, case 2) |
| DR4 | A2 grows at light load, out2's and the gate's poles fall below P2 | stability bench at iload 0 and 100u, 0.3 uF | met: Miller loop 60.4 deg at tt (no load, 0.3 uF), 58.6 deg at 100 uA |
| DR5 | breaking only at fb hides an unstable Miller loop | stability bench breaks both loops (fb_div/fb_amp and cmb/vout) and prints pm_deg for each; regulate bench prints ripple_mv | met: both margins judged at every locked load; ripple_mv under 1 uV peak-to-peak at tt (printed as 0; `signoff sim signoff/kaudro.toml regulate --corner tt`) |
| DR6 | the load grid skipped the dynamic-bias switch-over | row phase_margin over 0, 0.1, 0.3, 1, 2, 3, 5, 10, 20, 30 mA | met at every load and corner (README, margins table at tt) |
| DR7 | start-up: the loop rails and the output follows VIN past 1.2 V | startup bench (rows startup_settle, startup_peak) at vdd 1.6 and 3.6, 0 and 30 mA, 0.3 and 2.7 uF; own rows on a 1 ms ramp; own rows of the power cycle (doc/design_review.rst, case 1) | met: settle 64.0 us at tt, 95.9 us at ss_hot (limit 100); peak 1.202 V at most; 1 ms ramp: settled 878 us after its start at most, peak 1.258 V |
| DR8 | the pass device's off-current at ff, 125 C can exceed the divider current | accuracy bench at ff_hot (row accuracy_high); the divider's 47 uA against 0.7 uA of leakage (pass device at ff, 125 C, 3.6 V, VSG = 0, hand-run operating point) | met: highest output 1.209 V over the mismatch run at all corners |
| DR9 | MN5 and MN6 leakage through R1 holds the gate below VIN at ff, 125 C | opt bench (`signoff sim signoff/kaudro.toml opt --corner ff_hot`): the gate's offset from VIN at no load (vsg_mv_0); accuracy at ff_hot | met: at no load the pass device needs VSG 241 mV at ff_hot to carry the divider's current, so MN5 is biased and its leakage is not the question; the output stays within limits (accuracy_high) |
| DR10 | budget the pass device by current at its knee, not by resistance | dropout bench (row dropout) at every corner | met: 81.9 mV at tt, 166.8 mV at ss_cold (where the headroom hold of stage 1 sets it), limit 300 |
| DR11 | bias_startup passes as 0/0 with a dead bias; no slow-ramp start | biasup bench (row bias_startup, tramp 10u and 1m): prints nothing when the forced point's current is under a tenth of the design value; known-answer tests with a stuck reference (tests/test_benches.py); own rows startup_1ms_settle and startup_1ms_peak | met: ratio 1.000 at every corner and ramp; a stuck stand-in prints no ratio |
| DR12 | the transient load 1.2 V / iload divides by zero at no load | every transient bench omits the load element at iload 0 (`.if (iload > 0)`); loadstep bench prints dv_release_mv; known-answer tests at iload 0 | met: startup, iq and regulate run at iload 0 with no load element; dv_release_mv 23.5 mV at tt (`signoff sim signoff/kaudro.toml loadstep --corner tt`) |

Departures from the plan, each for the reason given in the cell or bench that
carries it:
- Stage 2 has no load-tracking part (the plan's DR3 fix); stage 3's current at
  30 mA is set by MP3 and R2 and covered by a fixed source.
- Stage 1 carries a headroom hold (a replica of its VREF half and a fourth input
  device), and stage 2 an anti-windup clamp on out1 (design notes 6 and 7).
- The accuracy and dropout benches are slow transients, not .dc sweeps (design
  note 8).
