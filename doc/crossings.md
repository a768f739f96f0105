# Kaudro at the crossings

Made by `make crossings` (tools/crossings.py) on 2026-12-24 at commit 933ff9f, on the schematic of the bias, pass device and divider with the driver core extracted from its layout. Each corner
below adds to the locked ones (tools/crossings.toml); the benches run there with the rows'
own loads, capacitors and supplies.

## What failed

- ff_hot_1v6: row dropout_exit_peak, missed on the schematic: 1.343476 V (at most 1.32) at ff_hot_1v6
- ff_cold_1v6: row startup_inrush, missed on the schematic: 170.071 mA (at most 150) at ff_cold_1v6 cout=2.7u iload=30m vdd=3.6; 8 values from 18.165 to 170.07, 4 outside
- ss_bcs_cold_1v6: row startup_inrush, missed on the schematic: 188.203 mA (at most 150) at ss_bcs_cold_1v6 cout=2.7u iload=30m vdd=3.6; 8 values from 20.233 to 188.2, 4 outside
- ff_wcs_hot_3v6: row startup_settle, missed on the schematic: 103.568 us (at most 100) at ff_wcs_hot_3v6 cout=0.3u iload=30m vdd=1.6; 8 values from 95.15 to 103.57, 5 outside
- ff_wcs_hot_3v6: row dropout_exit_peak, missed on the schematic: 1.339527 V (at most 1.32) at ff_wcs_hot_3v6

## ss_cold_3v6

- regulate:

```
regulate ss_cold_3v6: vout_v=1.1998, vmax=1.1999, vmin=1.1998, ripple_mv=0.025
row function_tt, met on the schematic: 1.199848 V (at least 1.176, at most 1.224) at ss_cold_3v6
row function, met on the schematic: 1.199848 V (at least 1.176, at most 1.224) at ss_cold_3v6
```

- biasup:

```
biasup ss_cold_3v6 tramp=10u: vnr_tr=0.087764, ibias_ratio=0.99988
biasup ss_cold_3v6 tramp=1m: vnr_tr=0.087774, ibias_ratio=1
row bias_startup, met on the schematic: 0.999883 (at least 0.9, at most 1.1) at ss_cold_3v6 tramp=10u; 2 values from 0.99988 to 1
```

- startup:

```
startup ss_cold_3v6 cout=0.3u iload=0 vdd=1.6: t_settle_us=70.796, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=13.252, soa_vgs_max_v=1.6, soa_vds_max_v=1.6001
startup ss_cold_3v6 cout=0.3u iload=0 vdd=3.6: t_settle_us=66.927, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=13.373, soa_vgs_max_v=2.6324, soa_vds_max_v=3.5998
startup ss_cold_3v6 cout=0.3u iload=30m vdd=1.6: t_settle_us=73.033, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=30.545, soa_vgs_max_v=1.6, soa_vds_max_v=1.6001
startup ss_cold_3v6 cout=0.3u iload=30m vdd=3.6: t_settle_us=68.818, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=30.533, soa_vgs_max_v=2.6324, soa_vds_max_v=3.5999
startup ss_cold_3v6 cout=2.7u iload=0 vdd=1.6: t_settle_us=66.604, vout_peak_v=1.2006, vout_end_v=1.2001, iin_peak_ma=117.5, soa_vgs_max_v=1.6, soa_vds_max_v=1.6001
startup ss_cold_3v6 cout=2.7u iload=0 vdd=3.6: t_settle_us=62.434, vout_peak_v=1.2002, vout_end_v=1.2001, iin_peak_ma=118.73, soa_vgs_max_v=2.6324, soa_vds_max_v=3.6
startup ss_cold_3v6 cout=2.7u iload=30m vdd=1.6: t_settle_us=71.515, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=125.1, soa_vgs_max_v=1.6, soa_vds_max_v=1.6001
startup ss_cold_3v6 cout=2.7u iload=30m vdd=3.6: t_settle_us=67.353, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=126.44, soa_vgs_max_v=2.6324, soa_vds_max_v=3.6
startup ss_cold_3v6 iload=0 tramp=1m vdd=1.6: t_settle_us=880.86, vout_peak_v=1.2013, vout_end_v=1.2001, iin_peak_ma=22.84, soa_vgs_max_v=1.6, soa_vds_max_v=1.6
startup ss_cold_3v6 iload=0 tramp=1m vdd=3.6: t_settle_us=413.18, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=29.142, soa_vgs_max_v=2.542, soa_vds_max_v=3.0814
startup ss_cold_3v6 iload=30m tramp=1m vdd=1.6: t_settle_us=884.62, vout_peak_v=1.2018, vout_end_v=1.1999, iin_peak_ma=43.92, soa_vgs_max_v=1.597, soa_vds_max_v=1.597
startup ss_cold_3v6 iload=30m tramp=1m vdd=3.6: t_settle_us=415.76, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=47.489, soa_vgs_max_v=2.5412, soa_vds_max_v=3.0784
startup ss_cold_3v6 vdd=3.6: t_settle_us=64.734, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=44.262, soa_vgs_max_v=2.6324, soa_vds_max_v=3.5999
row startup_settle, met on the schematic: 73.0334 us (at most 100) at ss_cold_3v6 cout=0.3u iload=30m vdd=1.6; 8 values from 62.434 to 73.033
row startup_peak, met on the schematic: 1.20061 V (at most 1.32) at ss_cold_3v6 cout=2.7u iload=0 vdd=1.6; 8 values from 1.1999 to 1.2006
row startup_1ms_settle, met on the schematic: 884.62 us (at most 1100) at ss_cold_3v6 iload=30m tramp=1m vdd=1.6; 4 values from 413.18 to 884.62
row startup_1ms_peak, met on the schematic: 1.20177 V (at most 1.32) at ss_cold_3v6 iload=30m tramp=1m vdd=1.6; 4 values from 1.1999 to 1.2018
row startup_inrush, met on the schematic: 126.436 mA (at most 150) at ss_cold_3v6 cout=2.7u iload=30m vdd=3.6; 8 values from 13.252 to 126.44
row soa_vgs_startup, met on the schematic: 2.63241 V (at most 3.3) at ss_cold_3v6 vdd=3.6
row soa_vds_startup, met on the schematic: 3.59993 V (at most 3.6) at ss_cold_3v6 vdd=3.6
```

- stability:

```
stability ss_cold_3v6 cout=0.3u esr=0.0 iload=0.0: vout_op_v=1.2001, pm_deg=64.233..85.922, fc_outer_hz=12616, fc_miller_hz=1.9116e+05, gain_outer_db=82.023
stability ss_cold_3v6 cout=0.3u esr=0.0 iload=30m: vout_op_v=1.1999, pm_deg=73.932..89.157, fc_outer_hz=12620, fc_miller_hz=1.0976e+06, gain_outer_db=82.017
stability ss_cold_3v6 cout=2.7u esr=0.0 iload=0.0: vout_op_v=1.2001, pm_deg=61.274..84.892, fc_outer_hz=11186, fc_miller_hz=29562, gain_outer_db=81.992
stability ss_cold_3v6 cout=2.7u esr=0.0 iload=30m: vout_op_v=1.1999, pm_deg=84.104..87.569, fc_outer_hz=12555, fc_miller_hz=1.3735e+05, gain_outer_db=82.012
stability ss_cold_3v6 cout=0.3u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1893..1.2062(sigma 0.00363), pm_deg=55.728..86.771(sigma 11.2), fc_outer_hz=12125..13044(sigma 190), fc_miller_hz=1.5476e+05..2.3522e+05(sigma 1.8e+04), gain_outer_db=81.811..82.312(sigma 0.115)
stability ss_cold_3v6 cout=0.3u esr=0.0 iload=30m mismatch: vout_op_v=1.189..1.2059(sigma 0.00363), pm_deg=71.918..89.221(sigma 7.71), fc_outer_hz=12151..13046(sigma 187), fc_miller_hz=9.7105e+05..1.2074e+06(sigma 5.8e+04), gain_outer_db=81.805..82.307(sigma 0.115)
stability ss_cold_3v6 cout=2.7u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1893..1.2062(sigma 0.00363), pm_deg=56.998..85.851(sigma 12), fc_outer_hz=10450..11670(sigma 285), fc_miller_hz=24534..35873(sigma 2.51e+03), gain_outer_db=81.779..82.282(sigma 0.115)
stability ss_cold_3v6 cout=2.7u esr=0.0 iload=30m mismatch: vout_op_v=1.189..1.2059(sigma 0.00363), pm_deg=83.466..87.886(sigma 1.78), fc_outer_hz=12094..12985(sigma 188), fc_miller_hz=1.2146e+05..1.5129e+05(sigma 7.34e+03), gain_outer_db=81.799..82.302(sigma 0.115)
row phase_margin, met on the schematic: 61.2738 deg (at least 45) at ss_cold_3v6 cout=2.7u esr=0.0 iload=0.0; 8 values from 61.274 to 89.157
row phase_margin_mismatch_noload, met on the schematic: 55.7279 deg (at least 45) at ss_cold_3v6 cout=0.3u esr=0.0 iload=0.0 sample 29; 240 values from 55.728 to 89.221
row phase_margin_mismatch_30m, met on the schematic: 55.7279 deg (at least 45) at ss_cold_3v6 cout=0.3u esr=0.0 iload=0.0 sample 29; 240 values from 55.728 to 89.221
```

- psrr:

```
psrr ss_cold_3v6 vdd=1.6: vout_op_v=1.1999, psrr_20k_db=50.207, psrr_1m_db=33.58
psrr ss_cold_3v6 vdd=3.6: vout_op_v=1.1999, psrr_20k_db=61.936, psrr_1m_db=40.387
row psrr_20k, met on the schematic: 50.20699 dB (at least 45) at ss_cold_3v6 vdd=1.6; 2 values from 50.207 to 61.936
row psrr_1m, met on the schematic: 33.58033 dB (at least 30) at ss_cold_3v6 vdd=1.6; 2 values from 33.58 to 40.387
```

- dropout:

```
dropout ss_cold_3v6: vref0=1.1999, vout_head_v=1.1999, vin_do_v=1.3408, vdo_mv=164.88, soa_vgs_max_v=2.6323, soa_vds_max_v=3.6
row dropout, met on the schematic: 164.884 mV (at most 300) at ss_cold_3v6
row soa_vgs_dropout, met on the schematic: 2.63231 V (at most 3.3) at ss_cold_3v6
row soa_vds_dropout, met on the schematic: 3.59999 V (at most 3.6) at ss_cold_3v6
```

- linestep:

```
linestep ss_cold_3v6 cout=0.3u iload=0: vout_min_v=1.1897, vout_max_v=1.2063
linestep ss_cold_3v6 cout=0.3u iload=30m: vout_min_v=1.1829, vout_max_v=1.2129
linestep ss_cold_3v6 cout=2.7u iload=0: vout_min_v=1.1948, vout_max_v=1.2016
linestep ss_cold_3v6 cout=2.7u iload=30m: vout_min_v=1.1952, vout_max_v=1.2085
row linestep_low, met on the schematic: 1.182899 V (at least 1.14) at ss_cold_3v6 cout=0.3u iload=30m; 4 values from 1.1829 to 1.1952
row linestep_high, met on the schematic: 1.212856 V (at most 1.26) at ss_cold_3v6 cout=0.3u iload=30m; 4 values from 1.2016 to 1.2129
```

- loadrelease:

```
loadrelease ss_cold_3v6 cout=0.3u: vpre=1.2001, vlo=1.1668, dv2_mv=33.273
loadrelease ss_cold_3v6 cout=1u: vpre=1.2001, vlo=1.1693, dv2_mv=30.786
loadrelease ss_cold_3v6 cout=2.7u: vpre=1.2001, vlo=1.1728, dv2_mv=27.291
row load_after_release, met on the schematic: 33.273 mV (at most 60) at ss_cold_3v6 cout=0.3u; 3 values from 27.291 to 33.273
```

- dropexit:

```
dropexit ss_cold_3v6: vout_deep_v=0.50435, vout_peak_v=1.1999
row dropout_exit_peak, met on the schematic: 1.199907 V (at most 1.32) at ss_cold_3v6
```

## ff_hot_1v6

- regulate:

```
regulate ff_hot_1v6: vout_v=1.1994, vmax=1.1994, vmin=1.1994, ripple_mv=0.039
row function_tt, met on the schematic: 1.199391 V (at least 1.176, at most 1.224) at ff_hot_1v6
row function, met on the schematic: 1.199391 V (at least 1.176, at most 1.224) at ff_hot_1v6
```

- biasup:

```
biasup ff_hot_1v6 tramp=10u: vnr_tr=0.10959, ibias_ratio=0.99989
biasup ff_hot_1v6 tramp=1m: vnr_tr=0.1096, ibias_ratio=1
row bias_startup, met on the schematic: 0.99989 (at least 0.9, at most 1.1) at ff_hot_1v6 tramp=10u; 2 values from 0.99989 to 1
```

- startup:

```
startup ff_hot_1v6 cout=0.3u iload=0 vdd=1.6: t_settle_us=69.713, vout_peak_v=1.1996, vout_end_v=1.1996, iin_peak_ma=49.722, soa_vgs_max_v=1.5799, soa_vds_max_v=1.5895
startup ff_hot_1v6 cout=0.3u iload=0 vdd=3.6: t_settle_us=68.933, vout_peak_v=1.1994, vout_end_v=1.1994, iin_peak_ma=14.63, soa_vgs_max_v=2.9585, soa_vds_max_v=3.5761
startup ff_hot_1v6 cout=0.3u iload=30m vdd=1.6: t_settle_us=71.429, vout_peak_v=1.1994, vout_end_v=1.1994, iin_peak_ma=49.824, soa_vgs_max_v=1.5785, soa_vds_max_v=1.5894
startup ff_hot_1v6 cout=0.3u iload=30m vdd=3.6: t_settle_us=70.361, vout_peak_v=1.1992, vout_end_v=1.1992, iin_peak_ma=30.466, soa_vgs_max_v=2.9792, soa_vds_max_v=3.5765
startup ff_hot_1v6 cout=2.7u iload=0 vdd=1.6: t_settle_us=66.154, vout_peak_v=1.1996, vout_end_v=1.1996, iin_peak_ma=122.73, soa_vgs_max_v=1.5799, soa_vds_max_v=1.5884
startup ff_hot_1v6 cout=2.7u iload=0 vdd=3.6: t_settle_us=65.537, vout_peak_v=1.1994, vout_end_v=1.1994, iin_peak_ma=131.41, soa_vgs_max_v=2.9585, soa_vds_max_v=3.5913
startup ff_hot_1v6 cout=2.7u iload=30m vdd=1.6: t_settle_us=69.832, vout_peak_v=1.1994, vout_end_v=1.1994, iin_peak_ma=131.12, soa_vgs_max_v=1.5775, soa_vds_max_v=1.5858
startup ff_hot_1v6 cout=2.7u iload=30m vdd=3.6: t_settle_us=69.02, vout_peak_v=1.1992, vout_end_v=1.1992, iin_peak_ma=137.35, soa_vgs_max_v=2.9792, soa_vds_max_v=3.5913
startup ff_hot_1v6 iload=0 tramp=1m vdd=1.6: t_settle_us=743.05, vout_peak_v=1.2004, vout_end_v=1.1996, iin_peak_ma=12.95, soa_vgs_max_v=1.58, soa_vds_max_v=1.5978
startup ff_hot_1v6 iload=0 tramp=1m vdd=3.6: t_settle_us=351.27, vout_peak_v=1.1994, vout_end_v=1.1994, iin_peak_ma=19.289, soa_vgs_max_v=2.9585, soa_vds_max_v=3.5009
startup ff_hot_1v6 iload=30m tramp=1m vdd=1.6: t_settle_us=855.81, vout_peak_v=1.2642, vout_end_v=1.1994, iin_peak_ma=36.011, soa_vgs_max_v=1.5775, soa_vds_max_v=1.5948
startup ff_hot_1v6 iload=30m tramp=1m vdd=3.6: t_settle_us=352.41, vout_peak_v=1.2004, vout_end_v=1.1992, iin_peak_ma=39.857, soa_vgs_max_v=2.9793, soa_vds_max_v=3.498
startup ff_hot_1v6 vdd=3.6: t_settle_us=67.28, vout_peak_v=1.1994, vout_end_v=1.1994, iin_peak_ma=48.657, soa_vgs_max_v=2.9585, soa_vds_max_v=3.5871
row startup_settle, met on the schematic: 71.4291 us (at most 100) at ff_hot_1v6 cout=0.3u iload=30m vdd=1.6; 8 values from 65.537 to 71.429
row startup_peak, met on the schematic: 1.19964 V (at most 1.32) at ff_hot_1v6 cout=2.7u iload=0 vdd=1.6; 8 values from 1.1992 to 1.1996
row startup_1ms_settle, met on the schematic: 855.813 us (at most 1100) at ff_hot_1v6 iload=30m tramp=1m vdd=1.6; 4 values from 351.27 to 855.81
row startup_1ms_peak, met on the schematic: 1.26418 V (at most 1.32) at ff_hot_1v6 iload=30m tramp=1m vdd=1.6; 4 values from 1.1994 to 1.2642
row startup_inrush, met on the schematic: 137.349 mA (at most 150) at ff_hot_1v6 cout=2.7u iload=30m vdd=3.6; 8 values from 14.63 to 137.35
row soa_vgs_startup, met on the schematic: 2.95849 V (at most 3.3) at ff_hot_1v6 vdd=3.6
row soa_vds_startup, met on the schematic: 3.58713 V (at most 3.6) at ff_hot_1v6 vdd=3.6
```

- stability:

```
stability ff_hot_1v6 cout=0.3u esr=0.0 iload=0.0: vout_op_v=1.1996, pm_deg=67.976..82.773, fc_outer_hz=11065, fc_miller_hz=97990, gain_outer_db=80.932
stability ff_hot_1v6 cout=0.3u esr=0.0 iload=30m: vout_op_v=1.1994, pm_deg=58.43..89.349, fc_outer_hz=11084, fc_miller_hz=1.3464e+06, gain_outer_db=80.683
stability ff_hot_1v6 cout=2.7u esr=0.0 iload=0.0: vout_op_v=1.1996, pm_deg=49.155..84.988, fc_outer_hz=8534.5, fc_miller_hz=16737, gain_outer_db=80.861
stability ff_hot_1v6 cout=2.7u esr=0.0 iload=30m: vout_op_v=1.1994, pm_deg=84.543..86.072, fc_outer_hz=11059, fc_miller_hz=1.8086e+05, gain_outer_db=80.679
stability ff_hot_1v6 cout=0.3u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1886..1.2058(sigma 0.00373), pm_deg=64.9..83.413(sigma 7.48), fc_outer_hz=10609..11396(sigma 158), fc_miller_hz=88552..1.0648e+05(sigma 3.95e+03), gain_outer_db=80.757..81.254(sigma 0.116)
stability ff_hot_1v6 cout=0.3u esr=0.0 iload=30m mismatch: vout_op_v=1.1883..1.2056(sigma 0.00374), pm_deg=56.092..89.374(sigma 15.6), fc_outer_hz=10628..11417(sigma 159), fc_miller_hz=1.2685e+06..1.4163e+06(sigma 3.95e+04), gain_outer_db=80.508..81.004(sigma 0.118)
stability ff_hot_1v6 cout=2.7u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1886..1.2058(sigma 0.00373), pm_deg=47.254..85.554(sigma 18.1), fc_outer_hz=8130.1..8796.3(sigma 157), fc_miller_hz=15332..17993(sigma 583), gain_outer_db=80.683..81.181(sigma 0.115)
stability ff_hot_1v6 cout=2.7u esr=0.0 iload=30m mismatch: vout_op_v=1.1883..1.2056(sigma 0.00374), pm_deg=83.979..86.293(sigma 0.776), fc_outer_hz=10606..11393(sigma 159), fc_miller_hz=1.6825e+05..1.929e+05(sigma 6.42e+03), gain_outer_db=80.504..81(sigma 0.118)
row phase_margin, met on the schematic: 49.1548 deg (at least 45) at ff_hot_1v6 cout=2.7u esr=0.0 iload=0.0; 8 values from 49.155 to 89.349
row phase_margin_mismatch_noload, met on the schematic: 47.2541 deg (at least 45) at ff_hot_1v6 cout=2.7u esr=0.0 iload=0.0 sample 23; 240 values from 47.254 to 89.374
row phase_margin_mismatch_30m, met on the schematic: 47.2541 deg (at least 45) at ff_hot_1v6 cout=2.7u esr=0.0 iload=0.0 sample 23; 240 values from 47.254 to 89.374
```

- psrr:

```
psrr ff_hot_1v6 vdd=1.6: vout_op_v=1.1994, psrr_20k_db=49.258, psrr_1m_db=31.952
psrr ff_hot_1v6 vdd=3.6: vout_op_v=1.1992, psrr_20k_db=57.431, psrr_1m_db=35.87
row psrr_20k, met on the schematic: 49.25792 dB (at least 45) at ff_hot_1v6 vdd=1.6; 2 values from 49.258 to 57.431
row psrr_1m, met on the schematic: 31.95158 dB (at least 30) at ff_hot_1v6 vdd=1.6; 2 values from 31.952 to 35.87
```

- dropout:

```
dropout ff_hot_1v6: vref0=1.1992, vout_head_v=1.1992, vin_do_v=1.2417, vdo_mv=66.49, soa_vgs_max_v=1.8689, soa_vds_max_v=2.0998
row dropout, met on the schematic: 66.49 mV (at most 300) at ff_hot_1v6
row soa_vgs_dropout, met on the schematic: 1.86888 V (at most 3.3) at ff_hot_1v6
row soa_vds_dropout, met on the schematic: 2.09983 V (at most 3.6) at ff_hot_1v6
```

- linestep:

```
linestep ff_hot_1v6 cout=0.3u iload=0: vout_min_v=1.185, vout_max_v=1.2105
linestep ff_hot_1v6 cout=0.3u iload=30m: vout_min_v=1.1792, vout_max_v=1.2147
linestep ff_hot_1v6 cout=2.7u iload=0: vout_min_v=1.1924, vout_max_v=1.2025
linestep ff_hot_1v6 cout=2.7u iload=30m: vout_min_v=1.192, vout_max_v=1.2114
row linestep_low, met on the schematic: 1.179172 V (at least 1.14) at ff_hot_1v6 cout=0.3u iload=30m; 4 values from 1.1792 to 1.1924
row linestep_high, met on the schematic: 1.214685 V (at most 1.26) at ff_hot_1v6 cout=0.3u iload=30m; 4 values from 1.2025 to 1.2147
```

- loadrelease:

```
loadrelease ff_hot_1v6 cout=0.3u: vpre=1.1996, vlo=1.1746, dv2_mv=24.985
loadrelease ff_hot_1v6 cout=1u: vpre=1.1996, vlo=1.1763, dv2_mv=23.343
loadrelease ff_hot_1v6 cout=2.7u: vpre=1.1996, vlo=1.1782, dv2_mv=21.429
row load_after_release, met on the schematic: 24.985 mV (at most 60) at ff_hot_1v6 cout=0.3u; 3 values from 21.429 to 24.985
```

- dropexit:

```
dropexit ff_hot_1v6: vout_deep_v=1.1484, vout_peak_v=1.3435
row dropout_exit_peak, missed on the schematic: 1.343476 V (at most 1.32) at ff_hot_1v6
```

## ff_cold_1v6

- regulate:

```
regulate ff_cold_1v6: vout_v=1.1999, vmax=1.1999, vmin=1.1999, ripple_mv=0.022
row function_tt, met on the schematic: 1.199898 V (at least 1.176, at most 1.224) at ff_cold_1v6
row function, met on the schematic: 1.199898 V (at least 1.176, at most 1.224) at ff_cold_1v6
```

- biasup:

```
biasup ff_cold_1v6 tramp=10u: vnr_tr=0.08705, ibias_ratio=0.99989
biasup ff_cold_1v6 tramp=1m: vnr_tr=0.08706, ibias_ratio=1
row bias_startup, met on the schematic: 0.999885 (at least 0.9, at most 1.1) at ff_cold_1v6 tramp=10u; 2 values from 0.99989 to 1
```

- startup:

```
startup ff_cold_1v6 cout=0.3u iload=0 vdd=1.6: t_settle_us=52.102, vout_peak_v=1.2002, vout_end_v=1.2002, iin_peak_ma=18.165, soa_vgs_max_v=1.6, soa_vds_max_v=1.6
startup ff_cold_1v6 cout=0.3u iload=0 vdd=3.6: t_settle_us=48.998, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=18.337, soa_vgs_max_v=2.498, soa_vds_max_v=3.5544
startup ff_cold_1v6 cout=0.3u iload=30m vdd=1.6: t_settle_us=53.469, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=32.42, soa_vgs_max_v=1.5991, soa_vds_max_v=1.6
startup ff_cold_1v6 cout=0.3u iload=30m vdd=3.6: t_settle_us=50.384, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=32.496, soa_vgs_max_v=2.5262, soa_vds_max_v=3.5551
startup ff_cold_1v6 cout=2.7u iload=0 vdd=1.6: t_settle_us=49.353, vout_peak_v=1.2018, vout_end_v=1.2002, iin_peak_ma=161.17, soa_vgs_max_v=1.6, soa_vds_max_v=1.6
startup ff_cold_1v6 cout=2.7u iload=0 vdd=3.6: t_settle_us=46.235, vout_peak_v=1.201, vout_end_v=1.2001, iin_peak_ma=162.8, soa_vgs_max_v=2.503, soa_vds_max_v=3.5741
startup ff_cold_1v6 cout=2.7u iload=30m vdd=1.6: t_settle_us=52.228, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=168.51, soa_vgs_max_v=1.5991, soa_vds_max_v=1.6
startup ff_cold_1v6 cout=2.7u iload=30m vdd=3.6: t_settle_us=49.113, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=170.07, soa_vgs_max_v=2.5262, soa_vds_max_v=3.5741
startup ff_cold_1v6 iload=0 tramp=1m vdd=1.6: t_settle_us=814.64, vout_peak_v=1.2003, vout_end_v=1.2002, iin_peak_ma=26.3, soa_vgs_max_v=1.6, soa_vds_max_v=1.6
startup ff_cold_1v6 iload=0 tramp=1m vdd=3.6: t_settle_us=376.83, vout_peak_v=1.2002, vout_end_v=1.2002, iin_peak_ma=36.273, soa_vgs_max_v=2.4994, soa_vds_max_v=3.1793
startup ff_cold_1v6 iload=30m tramp=1m vdd=1.6: t_settle_us=819.11, vout_peak_v=1.2003, vout_end_v=1.1999, iin_peak_ma=48.549, soa_vgs_max_v=1.597, soa_vds_max_v=1.597
startup ff_cold_1v6 iload=30m tramp=1m vdd=3.6: t_settle_us=380.15, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=55.886, soa_vgs_max_v=2.5276, soa_vds_max_v=3.1763
startup ff_cold_1v6 vdd=3.6: t_settle_us=47.283, vout_peak_v=1.2002, vout_end_v=1.2002, iin_peak_ma=60.62, soa_vgs_max_v=2.498, soa_vds_max_v=3.5695
row startup_settle, met on the schematic: 53.469 us (at most 100) at ff_cold_1v6 cout=0.3u iload=30m vdd=1.6; 8 values from 46.235 to 53.469
row startup_peak, met on the schematic: 1.20175 V (at most 1.32) at ff_cold_1v6 cout=2.7u iload=0 vdd=1.6; 8 values from 1.1999 to 1.2018
row startup_1ms_settle, met on the schematic: 819.105 us (at most 1100) at ff_cold_1v6 iload=30m tramp=1m vdd=1.6; 4 values from 376.83 to 819.11
row startup_1ms_peak, met on the schematic: 1.20029 V (at most 1.32) at ff_cold_1v6 iload=30m tramp=1m vdd=1.6; 4 values from 1.1999 to 1.2003
row startup_inrush, missed on the schematic: 170.071 mA (at most 150) at ff_cold_1v6 cout=2.7u iload=30m vdd=3.6; 8 values from 18.165 to 170.07, 4 outside
row soa_vgs_startup, met on the schematic: 2.49803 V (at most 3.3) at ff_cold_1v6 vdd=3.6
row soa_vds_startup, met on the schematic: 3.5695 V (at most 3.6) at ff_cold_1v6 vdd=3.6
```

- stability:

```
stability ff_cold_1v6 cout=0.3u esr=0.0 iload=0.0: vout_op_v=1.2002, pm_deg=67.766..84.299, fc_outer_hz=17108, fc_miller_hz=1.9093e+05, gain_outer_db=84.677
stability ff_cold_1v6 cout=0.3u esr=0.0 iload=30m: vout_op_v=1.1999, pm_deg=73.733..88.893, fc_outer_hz=17105, fc_miller_hz=1.1202e+06, gain_outer_db=84.34
stability ff_cold_1v6 cout=2.7u esr=0.0 iload=0.0: vout_op_v=1.2002, pm_deg=54.276..85.097, fc_outer_hz=14123, fc_miller_hz=31062, gain_outer_db=84.629
stability ff_cold_1v6 cout=2.7u esr=0.0 iload=30m: vout_op_v=1.1999, pm_deg=82.262..87.43, fc_outer_hz=16955, fc_miller_hz=1.4408e+05, gain_outer_db=84.333
stability ff_cold_1v6 cout=0.3u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1894..1.2063(sigma 0.00364), pm_deg=60.275..85.462(sigma 8.62), fc_outer_hz=16161..17717(sigma 291), fc_miller_hz=1.5495e+05..2.3465e+05(sigma 1.79e+04), gain_outer_db=84.461..84.978(sigma 0.118)
stability ff_cold_1v6 cout=0.3u esr=0.0 iload=30m mismatch: vout_op_v=1.1891..1.206(sigma 0.00364), pm_deg=71.765..89.115(sigma 7.67), fc_outer_hz=16228..17709(sigma 282), fc_miller_hz=9.9617e+05..1.2298e+06(sigma 5.78e+04), gain_outer_db=84.115..84.659(sigma 0.13)
stability ff_cold_1v6 cout=2.7u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1894..1.2063(sigma 0.00364), pm_deg=50.06..86.04(sigma 15.6), fc_outer_hz=13012..14936(sigma 450), fc_miller_hz=26004..37232(sigma 2.5e+03), gain_outer_db=84.412..84.931(sigma 0.119)
stability ff_cold_1v6 cout=2.7u esr=0.0 iload=30m mismatch: vout_op_v=1.1891..1.206(sigma 0.00364), pm_deg=81.473..87.767(sigma 2.64), fc_outer_hz=16100..17568(sigma 283), fc_miller_hz=1.2813e+05..1.5828e+05(sigma 7.46e+03), gain_outer_db=84.107..84.651(sigma 0.13)
row phase_margin, met on the schematic: 54.2759 deg (at least 45) at ff_cold_1v6 cout=2.7u esr=0.0 iload=0.0; 8 values from 54.276 to 88.893
row phase_margin_mismatch_noload, met on the schematic: 50.0598 deg (at least 45) at ff_cold_1v6 cout=2.7u esr=0.0 iload=0.0 sample 23; 240 values from 50.06 to 89.115
row phase_margin_mismatch_30m, met on the schematic: 50.0598 deg (at least 45) at ff_cold_1v6 cout=2.7u esr=0.0 iload=0.0 sample 23; 240 values from 50.06 to 89.115
```

- psrr:

```
psrr ff_cold_1v6 vdd=1.6: vout_op_v=1.1999, psrr_20k_db=52.943, psrr_1m_db=34.929
psrr ff_cold_1v6 vdd=3.6: vout_op_v=1.1999, psrr_20k_db=62.763, psrr_1m_db=40.419
row psrr_20k, met on the schematic: 52.94252 dB (at least 45) at ff_cold_1v6 vdd=1.6; 2 values from 52.943 to 62.763
row psrr_1m, met on the schematic: 34.92892 dB (at least 30) at ff_cold_1v6 vdd=1.6; 2 values from 34.929 to 40.419
```

- dropout:

```
dropout ff_cold_1v6: vref0=1.1998, vout_head_v=1.1998, vin_do_v=1.2581, vdo_mv=82.254, soa_vgs_max_v=1.9961, soa_vds_max_v=2.0298
row dropout, met on the schematic: 82.2544 mV (at most 300) at ff_cold_1v6
row soa_vgs_dropout, met on the schematic: 1.99612 V (at most 3.3) at ff_cold_1v6
row soa_vds_dropout, met on the schematic: 2.02982 V (at most 3.6) at ff_cold_1v6
```

- linestep:

```
linestep ff_cold_1v6 cout=0.3u iload=0: vout_min_v=1.1883, vout_max_v=1.2063
linestep ff_cold_1v6 cout=0.3u iload=30m: vout_min_v=1.1844, vout_max_v=1.2119
linestep ff_cold_1v6 cout=2.7u iload=0: vout_min_v=1.1939, vout_max_v=1.2017
linestep ff_cold_1v6 cout=2.7u iload=30m: vout_min_v=1.1952, vout_max_v=1.2077
row linestep_low, met on the schematic: 1.184433 V (at least 1.14) at ff_cold_1v6 cout=0.3u iload=30m; 4 values from 1.1844 to 1.1952
row linestep_high, met on the schematic: 1.211869 V (at most 1.26) at ff_cold_1v6 cout=0.3u iload=30m; 4 values from 1.2017 to 1.2119
```

- loadrelease:

```
loadrelease ff_cold_1v6 cout=0.3u: vpre=1.2002, vlo=1.169, dv2_mv=31.162
loadrelease ff_cold_1v6 cout=1u: vpre=1.2002, vlo=1.1716, dv2_mv=28.539
loadrelease ff_cold_1v6 cout=2.7u: vpre=1.2002, vlo=1.1752, dv2_mv=24.936
row load_after_release, met on the schematic: 31.162 mV (at most 60) at ff_cold_1v6 cout=0.3u; 3 values from 24.936 to 31.162
```

- dropexit:

```
dropexit ff_cold_1v6: vout_deep_v=0.69435, vout_peak_v=1.1999
row dropout_exit_peak, met on the schematic: 1.199941 V (at most 1.32) at ff_cold_1v6
```

## ss_bcs_cold_1v6

- regulate:

```
regulate ss_bcs_cold_1v6: vout_v=1.1999, vmax=1.1999, vmin=1.1999, ripple_mv=0.022
row function_tt, met on the schematic: 1.19988 V (at least 1.176, at most 1.224) at ss_bcs_cold_1v6
row function, met on the schematic: 1.19988 V (at least 1.176, at most 1.224) at ss_bcs_cold_1v6
```

- biasup:

```
biasup ss_bcs_cold_1v6 tramp=10u: vnr_tr=0.092946, ibias_ratio=0.99988
biasup ss_bcs_cold_1v6 tramp=1m: vnr_tr=0.092957, ibias_ratio=1
row bias_startup, met on the schematic: 0.999884 (at least 0.9, at most 1.1) at ss_bcs_cold_1v6 tramp=10u; 2 values from 0.99988 to 1
```

- startup:

```
startup ss_bcs_cold_1v6 cout=0.3u iload=0 vdd=1.6: t_settle_us=50.867, vout_peak_v=1.2002, vout_end_v=1.2002, iin_peak_ma=20.233, soa_vgs_max_v=1.6, soa_vds_max_v=1.6002
startup ss_bcs_cold_1v6 cout=0.3u iload=0 vdd=3.6: t_settle_us=47.305, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=20.491, soa_vgs_max_v=2.6029, soa_vds_max_v=3.5668
startup ss_bcs_cold_1v6 cout=0.3u iload=30m vdd=1.6: t_settle_us=52.51, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=32.981, soa_vgs_max_v=1.6, soa_vds_max_v=1.6002
startup ss_bcs_cold_1v6 cout=0.3u iload=30m vdd=3.6: t_settle_us=48.599, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=33.081, soa_vgs_max_v=2.602, soa_vds_max_v=3.5672
startup ss_bcs_cold_1v6 cout=2.7u iload=0 vdd=1.6: t_settle_us=47.616, vout_peak_v=1.2018, vout_end_v=1.2002, iin_peak_ma=170.53, soa_vgs_max_v=1.6, soa_vds_max_v=1.6002
startup ss_bcs_cold_1v6 cout=2.7u iload=0 vdd=3.6: t_settle_us=44.216, vout_peak_v=1.201, vout_end_v=1.2001, iin_peak_ma=182.29, soa_vgs_max_v=2.6032, soa_vds_max_v=3.5868
startup ss_bcs_cold_1v6 cout=2.7u iload=30m vdd=1.6: t_settle_us=50.488, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=174.25, soa_vgs_max_v=1.6, soa_vds_max_v=1.6002
startup ss_bcs_cold_1v6 cout=2.7u iload=30m vdd=3.6: t_settle_us=47.427, vout_peak_v=1.1999, vout_end_v=1.1999, iin_peak_ma=188.2, soa_vgs_max_v=2.602, soa_vds_max_v=3.5868
startup ss_bcs_cold_1v6 iload=0 tramp=1m vdd=1.6: t_settle_us=882.8, vout_peak_v=1.2011, vout_end_v=1.2002, iin_peak_ma=24.292, soa_vgs_max_v=1.6, soa_vds_max_v=1.6
startup ss_bcs_cold_1v6 iload=0 tramp=1m vdd=3.6: t_settle_us=407.08, vout_peak_v=1.2014, vout_end_v=1.2001, iin_peak_ma=33.506, soa_vgs_max_v=2.6031, soa_vds_max_v=3.0814
startup ss_bcs_cold_1v6 iload=30m tramp=1m vdd=1.6: t_settle_us=886.34, vout_peak_v=1.2015, vout_end_v=1.1999, iin_peak_ma=47.463, soa_vgs_max_v=1.597, soa_vds_max_v=1.597
startup ss_bcs_cold_1v6 iload=30m tramp=1m vdd=3.6: t_settle_us=409.57, vout_peak_v=1.2013, vout_end_v=1.1999, iin_peak_ma=54.283, soa_vgs_max_v=2.6023, soa_vds_max_v=3.0783
startup ss_bcs_cold_1v6 vdd=3.6: t_settle_us=45.498, vout_peak_v=1.2001, vout_end_v=1.2001, iin_peak_ma=67.847, soa_vgs_max_v=2.6029, soa_vds_max_v=3.5817
row startup_settle, met on the schematic: 52.51 us (at most 100) at ss_bcs_cold_1v6 cout=0.3u iload=30m vdd=1.6; 8 values from 44.216 to 52.51
row startup_peak, met on the schematic: 1.20179 V (at most 1.32) at ss_bcs_cold_1v6 cout=2.7u iload=0 vdd=1.6; 8 values from 1.1999 to 1.2018
row startup_1ms_settle, met on the schematic: 886.34 us (at most 1100) at ss_bcs_cold_1v6 iload=30m tramp=1m vdd=1.6; 4 values from 407.08 to 886.34
row startup_1ms_peak, met on the schematic: 1.20147 V (at most 1.32) at ss_bcs_cold_1v6 iload=30m tramp=1m vdd=1.6; 4 values from 1.2011 to 1.2015
row startup_inrush, missed on the schematic: 188.203 mA (at most 150) at ss_bcs_cold_1v6 cout=2.7u iload=30m vdd=3.6; 8 values from 20.233 to 188.2, 4 outside
row soa_vgs_startup, met on the schematic: 2.60295 V (at most 3.3) at ss_bcs_cold_1v6 vdd=3.6
row soa_vds_startup, met on the schematic: 3.58167 V (at most 3.6) at ss_bcs_cold_1v6 vdd=3.6
```

- stability:

```
stability ss_bcs_cold_1v6 cout=0.3u esr=0.0 iload=0.0: vout_op_v=1.2002, pm_deg=68.359..84.448, fc_outer_hz=17508, fc_miller_hz=2.0042e+05, gain_outer_db=84.878
stability ss_bcs_cold_1v6 cout=0.3u esr=0.0 iload=30m: vout_op_v=1.1999, pm_deg=78.913..88.59, fc_outer_hz=17485, fc_miller_hz=8.529e+05, gain_outer_db=84.235
stability ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=0.0: vout_op_v=1.2002, pm_deg=54.828..85.286, fc_outer_hz=14536, fc_miller_hz=32389, gain_outer_db=84.832
stability ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=30m: vout_op_v=1.1999, pm_deg=79.598..88.292, fc_outer_hz=17205, fc_miller_hz=1.1084e+05, gain_outer_db=84.227
stability ss_bcs_cold_1v6 cout=0.3u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1893..1.2063(sigma 0.00366), pm_deg=61.633..85.514(sigma 8.33), fc_outer_hz=17038..18059(sigma 229), fc_miller_hz=1.651e+05..2.436e+05(sigma 1.75e+04), gain_outer_db=84.662..85.143(sigma 0.111)
stability ss_bcs_cold_1v6 cout=0.3u esr=0.0 iload=30m mismatch: vout_op_v=1.189..1.206(sigma 0.00366), pm_deg=77.645..88.691(sigma 4.9), fc_outer_hz=17013..18032(sigma 228), fc_miller_hz=7.6907e+05..9.2966e+05(sigma 4.01e+04), gain_outer_db=84.031..84.529(sigma 0.131)
stability ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1893..1.2063(sigma 0.00366), pm_deg=50.895..86.117(sigma 15.4), fc_outer_hz=13506..15305(sigma 410), fc_miller_hz=27475..38383(sigma 2.41e+03), gain_outer_db=84.621..85.099(sigma 0.112)
stability ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=30m mismatch: vout_op_v=1.189..1.206(sigma 0.00366), pm_deg=78.706..88.505(sigma 4.41), fc_outer_hz=16762..17767(sigma 233), fc_miller_hz=1.0032e+05..1.2024e+05(sigma 5.01e+03), gain_outer_db=84.022..84.52(sigma 0.131)
row phase_margin, met on the schematic: 54.8281 deg (at least 45) at ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=0.0; 8 values from 54.828 to 88.59
row phase_margin_mismatch_noload, met on the schematic: 50.8954 deg (at least 45) at ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=0.0 sample 23; 240 values from 50.895 to 88.691
row phase_margin_mismatch_30m, met on the schematic: 50.8954 deg (at least 45) at ss_bcs_cold_1v6 cout=2.7u esr=0.0 iload=0.0 sample 23; 240 values from 50.895 to 88.691
```

- psrr:

```
psrr ss_bcs_cold_1v6 vdd=1.6: vout_op_v=1.1999, psrr_20k_db=47.934, psrr_1m_db=34.688
psrr ss_bcs_cold_1v6 vdd=3.6: vout_op_v=1.1999, psrr_20k_db=62.742, psrr_1m_db=43.816
row psrr_20k, met on the schematic: 47.93408 dB (at least 45) at ss_bcs_cold_1v6 vdd=1.6; 2 values from 47.934 to 62.742
row psrr_1m, met on the schematic: 34.68834 dB (at least 30) at ss_bcs_cold_1v6 vdd=1.6; 2 values from 34.688 to 43.816
```

- dropout:

```
dropout ss_bcs_cold_1v6: vref0=1.1998, vout_head_v=1.1998, vin_do_v=1.3652, vdo_mv=189.4, soa_vgs_max_v=2.1556, soa_vds_max_v=2.1691
row dropout, met on the schematic: 189.397 mV (at most 300) at ss_bcs_cold_1v6
row soa_vgs_dropout, met on the schematic: 2.15557 V (at most 3.3) at ss_bcs_cold_1v6
row soa_vds_dropout, met on the schematic: 2.16913 V (at most 3.6) at ss_bcs_cold_1v6
```

- linestep:

```
linestep ss_bcs_cold_1v6 cout=0.3u iload=0: vout_min_v=1.1883, vout_max_v=1.2066
linestep ss_bcs_cold_1v6 cout=0.3u iload=30m: vout_min_v=1.1858, vout_max_v=1.2118
linestep ss_bcs_cold_1v6 cout=2.7u iload=0: vout_min_v=1.194, vout_max_v=1.2018
linestep ss_bcs_cold_1v6 cout=2.7u iload=30m: vout_min_v=1.1956, vout_max_v=1.2071
row linestep_low, met on the schematic: 1.185792 V (at least 1.14) at ss_bcs_cold_1v6 cout=0.3u iload=30m; 4 values from 1.1858 to 1.1956
row linestep_high, met on the schematic: 1.21181 V (at most 1.26) at ss_bcs_cold_1v6 cout=0.3u iload=30m; 4 values from 1.2018 to 1.2118
```

- loadrelease:

```
loadrelease ss_bcs_cold_1v6 cout=0.3u: vpre=1.2002, vlo=1.168, dv2_mv=32.13
loadrelease ss_bcs_cold_1v6 cout=1u: vpre=1.2002, vlo=1.171, dv2_mv=29.162
loadrelease ss_bcs_cold_1v6 cout=2.7u: vpre=1.2, vlo=1.1749, dv2_mv=25.144
row load_after_release, met on the schematic: 32.13 mV (at most 60) at ss_bcs_cold_1v6 cout=0.3u; 3 values from 25.144 to 32.13
```

- dropexit:

```
dropexit ss_bcs_cold_1v6: vout_deep_v=0.53051, vout_peak_v=1.1999
row dropout_exit_peak, met on the schematic: 1.199922 V (at most 1.32) at ss_bcs_cold_1v6
```

## ff_wcs_hot_3v6

- regulate:

```
regulate ff_wcs_hot_3v6: vout_v=1.1988, vmax=1.1989, vmin=1.1987, ripple_mv=0.182
row function_tt, met on the schematic: 1.19884 V (at least 1.176, at most 1.224) at ff_wcs_hot_3v6
row function, met on the schematic: 1.19884 V (at least 1.176, at most 1.224) at ff_wcs_hot_3v6
```

- biasup:

```
biasup ff_wcs_hot_3v6 tramp=10u: vnr_tr=0.10455, ibias_ratio=0.99986
biasup ff_wcs_hot_3v6 tramp=1m: vnr_tr=0.10456, ibias_ratio=1
row bias_startup, met on the schematic: 0.999857 (at least 0.9, at most 1.1) at ff_wcs_hot_3v6 tramp=10u; 2 values from 0.99986 to 1
```

- startup:

```
startup ff_wcs_hot_3v6 cout=0.3u iload=0 vdd=1.6: t_settle_us=101.36, vout_peak_v=1.1993, vout_end_v=1.1993, iin_peak_ma=9.454, soa_vgs_max_v=1.5543, soa_vds_max_v=1.5979
startup ff_wcs_hot_3v6 cout=0.3u iload=0 vdd=3.6: t_settle_us=99.813, vout_peak_v=1.1991, vout_end_v=1.1991, iin_peak_ma=9.7059, soa_vgs_max_v=2.9823, soa_vds_max_v=3.596
startup ff_wcs_hot_3v6 cout=0.3u iload=30m vdd=1.6: t_settle_us=103.57, vout_peak_v=1.1991, vout_end_v=1.1991, iin_peak_ma=30.399, soa_vgs_max_v=1.5532, soa_vds_max_v=1.599
startup ff_wcs_hot_3v6 cout=0.3u iload=30m vdd=3.6: t_settle_us=101.81, vout_peak_v=1.1989, vout_end_v=1.1989, iin_peak_ma=30.383, soa_vgs_max_v=3.004, soa_vds_max_v=3.5984
startup ff_wcs_hot_3v6 cout=2.7u iload=0 vdd=1.6: t_settle_us=96.596, vout_peak_v=1.1993, vout_end_v=1.1993, iin_peak_ma=84.569, soa_vgs_max_v=1.5544, soa_vds_max_v=1.5998
startup ff_wcs_hot_3v6 cout=2.7u iload=0 vdd=3.6: t_settle_us=95.15, vout_peak_v=1.1991, vout_end_v=1.1991, iin_peak_ma=86.838, soa_vgs_max_v=2.9823, soa_vds_max_v=3.5995
startup ff_wcs_hot_3v6 cout=2.7u iload=30m vdd=1.6: t_settle_us=102.14, vout_peak_v=1.1991, vout_end_v=1.1991, iin_peak_ma=92.032, soa_vgs_max_v=1.5523, soa_vds_max_v=1.5998
startup ff_wcs_hot_3v6 cout=2.7u iload=30m vdd=3.6: t_settle_us=100.46, vout_peak_v=1.1989, vout_end_v=1.1989, iin_peak_ma=93.356, soa_vgs_max_v=3.0039, soa_vds_max_v=3.5996
startup ff_wcs_hot_3v6 iload=0 tramp=1m vdd=1.6: t_settle_us=741.45, vout_peak_v=1.2021, vout_end_v=1.1993, iin_peak_ma=12.009, soa_vgs_max_v=1.5544, soa_vds_max_v=1.5707
startup ff_wcs_hot_3v6 iload=0 tramp=1m vdd=3.6: t_settle_us=360.73, vout_peak_v=1.1991, vout_end_v=1.1991, iin_peak_ma=16.371, soa_vgs_max_v=2.9823, soa_vds_max_v=3.5037
startup ff_wcs_hot_3v6 iload=30m tramp=1m vdd=1.6: t_settle_us=863.3, vout_peak_v=1.2698, vout_end_v=1.1991, iin_peak_ma=33.926, soa_vgs_max_v=1.5523, soa_vds_max_v=1.5684
startup ff_wcs_hot_3v6 iload=30m tramp=1m vdd=3.6: t_settle_us=360.91, vout_peak_v=1.199, vout_end_v=1.1989, iin_peak_ma=36.21, soa_vgs_max_v=3.0039, soa_vds_max_v=3.5008
startup ff_wcs_hot_3v6 vdd=3.6: t_settle_us=97.814, vout_peak_v=1.1991, vout_end_v=1.1991, iin_peak_ma=32.236, soa_vgs_max_v=2.9823, soa_vds_max_v=3.5988
row startup_settle, missed on the schematic: 103.568 us (at most 100) at ff_wcs_hot_3v6 cout=0.3u iload=30m vdd=1.6; 8 values from 95.15 to 103.57, 5 outside
row startup_peak, met on the schematic: 1.19934 V (at most 1.32) at ff_wcs_hot_3v6 cout=2.7u iload=0 vdd=1.6; 8 values from 1.1989 to 1.1993
row startup_1ms_settle, met on the schematic: 863.304 us (at most 1100) at ff_wcs_hot_3v6 iload=30m tramp=1m vdd=1.6; 4 values from 360.73 to 863.3
row startup_1ms_peak, met on the schematic: 1.26983 V (at most 1.32) at ff_wcs_hot_3v6 iload=30m tramp=1m vdd=1.6; 4 values from 1.199 to 1.2698
row startup_inrush, met on the schematic: 93.3559 mA (at most 150) at ff_wcs_hot_3v6 cout=2.7u iload=30m vdd=3.6; 8 values from 9.454 to 93.356
row soa_vgs_startup, met on the schematic: 2.98232 V (at most 3.3) at ff_wcs_hot_3v6 vdd=3.6
row soa_vds_startup, met on the schematic: 3.59879 V (at most 3.6) at ff_wcs_hot_3v6 vdd=3.6
```

- stability:

```
stability ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=0.0: vout_op_v=1.1991, pm_deg=66.865..84.049, fc_outer_hz=7808.9, fc_miller_hz=83123, gain_outer_db=77.908
stability ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=30m: vout_op_v=1.1989, pm_deg=51.496..89.499, fc_outer_hz=7829.8, fc_miller_hz=1.4768e+06, gain_outer_db=77.913
stability ff_wcs_hot_3v6 cout=2.7u esr=0.0 iload=0.0: vout_op_v=1.1991, pm_deg=53.375..85.119, fc_outer_hz=6358.8, fc_miller_hz=13694, gain_outer_db=77.854
stability ff_wcs_hot_3v6 cout=2.7u esr=0.0 iload=30m: vout_op_v=1.1989, pm_deg=83.265..87.454, fc_outer_hz=7822.5, fc_miller_hz=2.0098e+05, gain_outer_db=77.91
stability ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1881..1.2051(sigma 0.0037), pm_deg=63.587..84.525(sigma 8.66), fc_outer_hz=7502.9..8070.2(sigma 118), fc_miller_hz=74916..90336(sigma 3.4e+03), gain_outer_db=77.709..78.287(sigma 0.127)
stability ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=30m mismatch: vout_op_v=1.1879..1.2049(sigma 0.0037), pm_deg=48.596..89.543(sigma 19.1), fc_outer_hz=7523.9..8093.1(sigma 119), fc_miller_hz=1.382e+06..1.5574e+06(sigma 4.56e+04), gain_outer_db=77.714..78.292(sigma 0.127)
stability ff_wcs_hot_3v6 cout=2.7u esr=0.0 iload=0.0 mismatch: vout_op_v=1.1881..1.2051(sigma 0.0037), pm_deg=51.452..85.684(sigma 16.1), fc_outer_hz=6066.1..6571.6(sigma 113), fc_miller_hz=12481..14740(sigma 492), gain_outer_db=77.65..78.232(sigma 0.126)
stability ff_wcs_hot_3v6 cout=2.7u esr=0.0 iload=30m mismatch: vout_op_v=1.1879..1.2049(sigma 0.0037), pm_deg=82.517..87.573(sigma 2.09), fc_outer_hz=7517.3..8086.1(sigma 119), fc_miller_hz=1.8447e+05..2.1596e+05(sigma 8.06e+03), gain_outer_db=77.711..78.289(sigma 0.127)
row phase_margin, met on the schematic: 51.4962 deg (at least 45) at ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=30m; 8 values from 51.496 to 89.499
row phase_margin_mismatch_noload, met on the schematic: 48.596 deg (at least 45) at ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=30m sample 29; 240 values from 48.596 to 89.543
row phase_margin_mismatch_30m, met on the schematic: 48.596 deg (at least 45) at ff_wcs_hot_3v6 cout=0.3u esr=0.0 iload=30m sample 29; 240 values from 48.596 to 89.543
```

- psrr:

```
psrr ff_wcs_hot_3v6 vdd=1.6: vout_op_v=1.1991, psrr_20k_db=48.59, psrr_1m_db=31.582
psrr ff_wcs_hot_3v6 vdd=3.6: vout_op_v=1.1989, psrr_20k_db=57.262, psrr_1m_db=35.016
row psrr_20k, met on the schematic: 48.59011 dB (at least 45) at ff_wcs_hot_3v6 vdd=1.6; 2 values from 48.59 to 57.262
row psrr_1m, met on the schematic: 31.58246 dB (at least 30) at ff_wcs_hot_3v6 vdd=1.6; 2 values from 31.582 to 35.016
```

- dropout:

```
dropout ff_wcs_hot_3v6: vref0=1.1994, vout_head_v=1.1994, vin_do_v=1.2419, vdo_mv=66.511, soa_vgs_max_v=2.9955, soa_vds_max_v=3.6
row dropout, met on the schematic: 66.5111 mV (at most 300) at ff_wcs_hot_3v6
row soa_vgs_dropout, met on the schematic: 2.99551 V (at most 3.3) at ff_wcs_hot_3v6
row soa_vds_dropout, met on the schematic: 3.59995 V (at most 3.6) at ff_wcs_hot_3v6
```

- linestep:

```
linestep ff_wcs_hot_3v6 cout=0.3u iload=0: vout_min_v=1.1863, vout_max_v=1.21
linestep ff_wcs_hot_3v6 cout=0.3u iload=30m: vout_min_v=1.1743, vout_max_v=1.2148
linestep ff_wcs_hot_3v6 cout=2.7u iload=0: vout_min_v=1.1928, vout_max_v=1.2019
linestep ff_wcs_hot_3v6 cout=2.7u iload=30m: vout_min_v=1.1907, vout_max_v=1.2122
row linestep_low, met on the schematic: 1.174297 V (at least 1.14) at ff_wcs_hot_3v6 cout=0.3u iload=30m; 4 values from 1.1743 to 1.1928
row linestep_high, met on the schematic: 1.214825 V (at most 1.26) at ff_wcs_hot_3v6 cout=0.3u iload=30m; 4 values from 1.2019 to 1.2148
```

- loadrelease:

```
loadrelease ff_wcs_hot_3v6 cout=0.3u: vpre=1.1991, vlo=1.1739, dv2_mv=25.157
loadrelease ff_wcs_hot_3v6 cout=1u: vpre=1.1991, vlo=1.1755, dv2_mv=23.604
loadrelease ff_wcs_hot_3v6 cout=2.7u: vpre=1.199, vlo=1.1771, dv2_mv=21.97
row load_after_release, met on the schematic: 25.157 mV (at most 60) at ff_wcs_hot_3v6 cout=0.3u; 3 values from 21.97 to 25.157
```

- dropexit:

```
dropexit ff_wcs_hot_3v6: vout_deep_v=1.1491, vout_peak_v=1.3395
row dropout_exit_peak, missed on the schematic: 1.339527 V (at most 1.32) at ff_wcs_hot_3v6
```

