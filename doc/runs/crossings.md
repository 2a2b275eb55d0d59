# Crossing runs

Written by `make crossings` (lepca/crossings.py). Each command below ran once; its
output is kept as signoff printed it, misses and errors included. The netlist each
run used (schematic or extracted core) is named in its last line. Devices are
nominal (no mismatch samples). With --corner, signoff judges every row of a bench
at each corner given, also rows that the specification sets at fewer corners
(power at typical only), and adds a row's own temperature and supply variants.
The block bench core_dc instantiates lepca_bias and lepca_ota apart, which the
extracted core does not hold, so it runs on the schematic (--schematic).

| Corner | Conditions |
|---|---|
| ss_cold_lowcap | slow devices, -20 C, 1.62 V, high resistance, low capacitance |
| ss_cold_hv | slow devices, -20 C, 1.98 V |
| ff_hot_lv | fast devices, 85 C, 1.62 V |
| ss_cold_lowrc | slow devices, -20 C, 1.62 V, low resistance and capacitance |
| ss_hot_lowrc | slow devices, 85 C, 1.62 V, low resistance and capacitance |
| ff_cold_highrc | fast devices, -20 C, 1.98 V, high resistance and capacitance |
| ff_hot_highrc | fast devices, 85 C, 1.98 V, high resistance and capacitance |

```
$ signoff sim benches/crossings/sim.toml core_dc --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/core_dc -j 8 --schematic
core_dc ss_cold_lowcap: ota_ua=768.81, bias_ua=31.101, unit_ua=5.1591, r_rst_ohm=355.16, vbp_v=0.39093, vbpc_v=0.62208, vbn_v=1.0165, vbnc_v=1.0658, tail_vsd_v=0.51348, pair_vsd_v=0.81339, fold_v=0.29313, mirror_v=0.66688, top_vsd_v=0.3547, out1_v=0.82382, gm1_ms=2.1964, fold_pole_mhz=824.03, gamma_n_1mhz=4.7222, gamma_n_10mhz=2.6047, a_dc_min_db=93.461, a_dc_min_vo=1.35, a_dc_045_db=97.316
core_dc ss_cold_hv: ota_ua=803.8, bias_ua=32.27, unit_ua=5.334, r_rst_ohm=151.56, vbp_v=0.74846, vbpc_v=0.97305, vbn_v=1.0231, vbnc_v=1.0756, tail_vsd_v=0.87071, pair_vsd_v=0.80895, fold_v=0.30034, mirror_v=1.0251, top_vsd_v=0.382, out1_v=0.82743, gm1_ms=2.3114, fold_pole_mhz=846.97, gamma_n_1mhz=4.7642, gamma_n_10mhz=2.6535, a_dc_min_db=99.726, a_dc_min_vo=0.52, a_dc_045_db=98.989
core_dc ff_hot_lv: ota_ua=776.68, bias_ua=31.59, unit_ua=5.225, r_rst_ohm=296.31, vbp_v=0.56569, vbpc_v=0.89054, vbn_v=1.0026, vbnc_v=1.0704, tail_vsd_v=0.86982, pair_vsd_v=0.37068, fold_v=0.3795, mirror_v=0.9579, top_vsd_v=0.46641, out1_v=0.71842, gm1_ms=1.5848, fold_pole_mhz=743.61, gamma_n_1mhz=4.2671, gamma_n_10mhz=2.9105, a_dc_min_db=80.733, a_dc_min_vo=0.52, a_dc_045_db=79.49
core_dc ss_cold_lowrc: ota_ua=768.81, bias_ua=31.101, unit_ua=5.1591, r_rst_ohm=355.16, vbp_v=0.39093, vbpc_v=0.62208, vbn_v=1.0165, vbnc_v=1.0658, tail_vsd_v=0.51348, pair_vsd_v=0.81339, fold_v=0.29313, mirror_v=0.66688, top_vsd_v=0.3547, out1_v=0.82382, gm1_ms=2.1964, fold_pole_mhz=824.14, gamma_n_1mhz=4.7221, gamma_n_10mhz=2.6037, a_dc_min_db=93.461, a_dc_min_vo=1.35, a_dc_045_db=97.316
core_dc ss_hot_lowrc: ota_ua=777.05, bias_ua=31.465, unit_ua=5.2092, r_rst_ohm=397.28, vbp_v=0.54241, vbpc_v=0.72647, vbn_v=1.0496, vbnc_v=1.126, tail_vsd_v=0.68212, pair_vsd_v=0.54065, fold_v=0.39724, mirror_v=0.7886, top_vsd_v=0.42371, out1_v=0.77404, gm1_ms=1.751, fold_pole_mhz=764.75, gamma_n_1mhz=4.0617, gamma_n_10mhz=2.7555, a_dc_min_db=87.949, a_dc_min_vo=1.35, a_dc_045_db=94.408
core_dc ff_cold_highrc: ota_ua=800.15, bias_ua=32.377, unit_ua=5.3496, r_rst_ohm=86.34, vbp_v=0.77124, vbpc_v=1.1356, vbn_v=0.9788, vbnc_v=1.0249, tail_vsd_v=1.064, pair_vsd_v=0.62972, fold_v=0.28625, mirror_v=1.197, top_vsd_v=0.42921, out1_v=0.74792, gm1_ms=2.1119, fold_pole_mhz=820.46, gamma_n_1mhz=4.986, gamma_n_10mhz=2.8327, a_dc_min_db=86.165, a_dc_min_vo=0.52, a_dc_045_db=85.041
core_dc ff_hot_highrc: ota_ua=808.1, bias_ua=32.74, unit_ua=5.3972, r_rst_ohm=165.2, vbp_v=0.92267, vbpc_v=1.24, vbn_v=1.0108, vbnc_v=1.083, tail_vsd_v=1.2261, pair_vsd_v=0.36527, fold_v=0.38868, mirror_v=1.3147, top_vsd_v=0.49783, out1_v=0.72178, gm1_ms=1.6523, fold_pole_mhz=768.15, gamma_n_1mhz=4.3661, gamma_n_10mhz=2.9703, a_dc_min_db=81.569, a_dc_min_vo=0.52, a_dc_045_db=80.243
Not a sign-off. Schematic of lepca_core; runs in build/signoff/crossings/core_dc/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml stability --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/stability -j 8
stability ss_cold_lowcap: pm_readout_deg=89.085, pm_reset_deg=52.63, fc_readout_mhz=4.4779, pm_reset_cr_deg=52.63, fc_reset_cr_mhz=205.49, pm_reset_nocr_deg=42.931, fc_reset_nocr_mhz=260.91, vo_op_readout_v=0.89969, vo_op_reset_v=0.55044, bl_dc_pa=31.173
stability ss_cold_hv: pm_readout_deg=89.658, pm_reset_deg=63.292, fc_readout_mhz=4.2048, pm_reset_cr_deg=63.292, fc_reset_cr_mhz=196.07, pm_reset_nocr_deg=49.621, fc_reset_nocr_mhz=293.58, vo_op_readout_v=0.89969, vo_op_reset_v=0.54953, bl_dc_pa=31.268
stability ff_hot_lv: pm_readout_deg=88.206, pm_reset_deg=45.111, fc_readout_mhz=3.0438, pm_reset_cr_deg=45.111, fc_reset_cr_mhz=109.69, pm_reset_nocr_deg=47.72, fc_reset_nocr_mhz=132.12, vo_op_readout_v=0.8998, vo_op_reset_v=0.54893, bl_dc_pa=19.601
stability ss_cold_lowrc: pm_readout_deg=88.475, pm_reset_deg=48.805, fc_readout_mhz=4.4764, pm_reset_cr_deg=48.805, fc_reset_cr_mhz=166.84, pm_reset_nocr_deg=45.669, fc_reset_nocr_mhz=202.92, vo_op_readout_v=0.89969, vo_op_reset_v=0.55044, bl_dc_pa=31.173
stability ss_hot_lowrc: pm_readout_deg=88.387, pm_reset_deg=48.075, fc_readout_mhz=3.4322, pm_reset_cr_deg=48.075, fc_reset_cr_mhz=130.01, pm_reset_nocr_deg=46.22, fc_reset_nocr_mhz=155.79, vo_op_readout_v=0.8998, vo_op_reset_v=0.54994, bl_dc_pa=19.493
stability ff_cold_highrc: pm_readout_deg=89.34, pm_reset_deg=66.714, fc_readout_mhz=3.8073, pm_reset_cr_deg=66.714, fc_reset_cr_mhz=157.46, pm_reset_nocr_deg=64.325, fc_reset_nocr_mhz=234.72, vo_op_readout_v=0.89969, vo_op_reset_v=0.54871, bl_dc_pa=31.355
stability ff_hot_highrc: pm_readout_deg=89.023, pm_reset_deg=63.112, fc_readout_mhz=2.8506, pm_reset_cr_deg=63.112, fc_reset_cr_mhz=108.75, pm_reset_nocr_deg=67.283, fc_reset_nocr_mhz=147.15, vo_op_readout_v=0.8998, vo_op_reset_v=0.54776, bl_dc_pa=19.724
row pm_readout, met on the schematic: 88.2064 deg (at least 55) at ff_hot_lv; 7 values from 88.206 to 89.658
row pm_reset, met on the schematic: 45.1105 deg (at least 45) at ff_hot_lv; 7 values from 45.111 to 66.714
Not a sign-off. Schematic of lepca_cds; runs in build/signoff/crossings/stability/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml cds_ron --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/cds_ron -j 8
cds_ron ss_cold_lowcap: ron_r_ohm=4750, ron_s_ohm=4750, ron_max_ohm=4750, ron_worst_vo_v=0.8
cds_ron ss_cold_hv: ron_r_ohm=1329.3, ron_s_ohm=1329.3, ron_max_ohm=1329.3, ron_worst_vo_v=1.105
cds_ron ff_hot_lv: ron_r_ohm=1366.5, ron_s_ohm=1366.5, ron_max_ohm=1366.5, ron_worst_vo_v=0.925
cds_ron ss_cold_lowrc: ron_r_ohm=4750, ron_s_ohm=4750, ron_max_ohm=4750, ron_worst_vo_v=0.8
cds_ron ss_hot_lowrc: ron_r_ohm=2222.9, ron_s_ohm=2222.9, ron_max_ohm=2222.9, ron_worst_vo_v=0.875
cds_ron ff_cold_highrc: ron_r_ohm=823.28, ron_s_ohm=823.28, ron_max_ohm=823.28, ron_worst_vo_v=1.155
cds_ron ff_hot_highrc: ron_r_ohm=855.71, ron_s_ohm=855.71, ron_max_ohm=855.71, ron_worst_vo_v=1.245
row gate_ron, met on the schematic: 4749.98 Ohm (at most 5000) at ss_cold_lowcap; 7 values from 823.28 to 4750
Not a sign-off. Schematic of lepca_cds; runs in build/signoff/crossings/cds_ron/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml cds_droop --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/cds_droop -j 8
cds_droop ss_cold_lowcap temp=85 vdd=1.62: dark_r_start=-0.018619, dark_r_end=-0.01861, dark_s_start=-0.01862, dark_s_end=-0.018611, full_r_start=-0.018618, full_r_end=-0.018608, full_s_start=0.58727, full_s_end=0.58727, held_dark_v=-0.01862, held_fs_v=0.58727, droop_dark_mv=0.0083, droop_fs_mv=-0.0047, droop_reset_dark_mv=0.0083, droop_reset_fs_mv=0.01054, droop_worst_mv=0.01054
cds_droop ss_cold_lowcap temp=85 vdd=1.98: dark_r_start=-0.021607, dark_r_end=-0.021597, dark_s_start=-0.021615, dark_s_end=-0.021605, full_r_start=-0.021607, full_r_end=-0.021595, full_s_start=0.58588, full_s_end=0.58587, held_dark_v=-0.021615, held_fs_v=0.58588, droop_dark_mv=0.00975, droop_fs_mv=-0.0042, droop_reset_dark_mv=0.00974, droop_reset_fs_mv=0.01217, droop_worst_mv=0.01217
cds_droop ss_cold_hv temp=85 vdd=1.62: dark_r_start=-0.018906, dark_r_end=-0.018899, dark_s_start=-0.018906, dark_s_end=-0.0189, full_r_start=-0.018906, full_r_end=-0.018897, full_s_start=0.58575, full_s_end=0.58575, held_dark_v=-0.018906, held_fs_v=0.58575, droop_dark_mv=0.00662, droop_fs_mv=-0.0036, droop_reset_dark_mv=0.00662, droop_reset_fs_mv=0.0084, droop_worst_mv=0.0084
cds_droop ss_cold_hv temp=85 vdd=1.98: dark_r_start=-0.021272, dark_r_end=-0.021265, dark_s_start=-0.021277, dark_s_end=-0.02127, full_r_start=-0.021272, full_r_end=-0.021262, full_s_start=0.58465, full_s_end=0.58465, held_dark_v=-0.021277, held_fs_v=0.58465, droop_dark_mv=0.00759, droop_fs_mv=-0.0034, droop_reset_dark_mv=0.00759, droop_reset_fs_mv=0.00949, droop_worst_mv=0.00949
cds_droop ff_hot_lv temp=85 vdd=1.62: dark_r_start=-0.018678, dark_r_end=-0.018655, dark_s_start=-0.018678, dark_s_end=-0.018655, full_r_start=-0.018677, full_r_end=-0.018641, full_s_start=0.58876, full_s_end=0.58874, held_dark_v=-0.018678, held_fs_v=0.58876, droop_dark_mv=0.02273, droop_fs_mv=-0.016, droop_reset_dark_mv=0.02273, droop_reset_fs_mv=0.03537, droop_worst_mv=0.03537
cds_droop ff_hot_lv temp=85 vdd=1.98: dark_r_start=-0.022138, dark_r_end=-0.02211, dark_s_start=-0.022143, dark_s_end=-0.022115, full_r_start=-0.022137, full_r_end=-0.022102, full_s_start=0.58747, full_s_end=0.58746, held_dark_v=-0.022143, held_fs_v=0.58747, droop_dark_mv=0.02761, droop_fs_mv=-0.0189, droop_reset_dark_mv=0.0276, droop_reset_fs_mv=0.03521, droop_worst_mv=0.03521
cds_droop ss_cold_lowrc temp=85 vdd=1.62: dark_r_start=-0.018619, dark_r_end=-0.01861, dark_s_start=-0.01862, dark_s_end=-0.018611, full_r_start=-0.018618, full_r_end=-0.018608, full_s_start=0.58727, full_s_end=0.58727, held_dark_v=-0.01862, held_fs_v=0.58727, droop_dark_mv=0.0083, droop_fs_mv=-0.0047, droop_reset_dark_mv=0.0083, droop_reset_fs_mv=0.01054, droop_worst_mv=0.01054
cds_droop ss_cold_lowrc temp=85 vdd=1.98: dark_r_start=-0.021607, dark_r_end=-0.021597, dark_s_start=-0.021615, dark_s_end=-0.021605, full_r_start=-0.021607, full_r_end=-0.021595, full_s_start=0.58588, full_s_end=0.58587, held_dark_v=-0.021615, held_fs_v=0.58588, droop_dark_mv=0.00975, droop_fs_mv=-0.0042, droop_reset_dark_mv=0.00974, droop_reset_fs_mv=0.01217, droop_worst_mv=0.01217
cds_droop ss_hot_lowrc temp=85 vdd=1.62: dark_r_start=-0.018619, dark_r_end=-0.01861, dark_s_start=-0.01862, dark_s_end=-0.018611, full_r_start=-0.018618, full_r_end=-0.018608, full_s_start=0.58727, full_s_end=0.58727, held_dark_v=-0.01862, held_fs_v=0.58727, droop_dark_mv=0.0083, droop_fs_mv=-0.0047, droop_reset_dark_mv=0.0083, droop_reset_fs_mv=0.01054, droop_worst_mv=0.01054
cds_droop ss_hot_lowrc temp=85 vdd=1.98: dark_r_start=-0.021607, dark_r_end=-0.021597, dark_s_start=-0.021615, dark_s_end=-0.021605, full_r_start=-0.021607, full_r_end=-0.021595, full_s_start=0.58588, full_s_end=0.58587, held_dark_v=-0.021615, held_fs_v=0.58588, droop_dark_mv=0.00975, droop_fs_mv=-0.0042, droop_reset_dark_mv=0.00974, droop_reset_fs_mv=0.01217, droop_worst_mv=0.01217
cds_droop ff_cold_highrc temp=85 vdd=1.62: dark_r_start=-0.018939, dark_r_end=-0.018921, dark_s_start=-0.018936, dark_s_end=-0.018918, full_r_start=-0.018938, full_r_end=-0.018909, full_s_start=0.58693, full_s_end=0.58692, held_dark_v=-0.018936, held_fs_v=0.58693, droop_dark_mv=0.01819, droop_fs_mv=-0.0126, droop_reset_dark_mv=0.01819, droop_reset_fs_mv=0.02822, droop_worst_mv=0.02822
cds_droop ff_cold_highrc temp=85 vdd=1.98: dark_r_start=-0.021676, dark_r_end=-0.021655, dark_s_start=-0.021679, dark_s_end=-0.021657, full_r_start=-0.021675, full_r_end=-0.021648, full_s_start=0.58594, full_s_end=0.58592, held_dark_v=-0.021679, held_fs_v=0.58594, droop_dark_mv=0.02129, droop_fs_mv=-0.0149, droop_reset_dark_mv=0.02129, droop_reset_fs_mv=0.0272, droop_worst_mv=0.0272
cds_droop ff_hot_highrc temp=85 vdd=1.62: dark_r_start=-0.018939, dark_r_end=-0.018921, dark_s_start=-0.018936, dark_s_end=-0.018918, full_r_start=-0.018938, full_r_end=-0.018909, full_s_start=0.58693, full_s_end=0.58692, held_dark_v=-0.018936, held_fs_v=0.58693, droop_dark_mv=0.01819, droop_fs_mv=-0.0126, droop_reset_dark_mv=0.01819, droop_reset_fs_mv=0.02822, droop_worst_mv=0.02822
cds_droop ff_hot_highrc temp=85 vdd=1.98: dark_r_start=-0.021676, dark_r_end=-0.021655, dark_s_start=-0.021679, dark_s_end=-0.021657, full_r_start=-0.021675, full_r_end=-0.021648, full_s_start=0.58594, full_s_end=0.58592, held_dark_v=-0.021679, held_fs_v=0.58594, droop_dark_mv=0.02129, droop_fs_mv=-0.0149, droop_reset_dark_mv=0.02129, droop_reset_fs_mv=0.0272, droop_worst_mv=0.0272
row hold_droop, met on the schematic: 0.03537 mV (at most 0.1) at ff_hot_lv temp=85 vdd=1.62; 14 values from 0.0084 to 0.03537
Not a sign-off. Schematic of lepca_cds; runs in build/signoff/crossings/cds_droop/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml buffer_dc --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/buffer_dc -j 8
buffer_dc ss_cold_lowcap: out_low=0.64776, out_high=1.388, gain=0.98691, inl_pct=0.038956, source_vsd_top=0.23205, source_ua_top=15.207, source_ua_bottom=15.543, source_drop_pct=2.1669, buffer_ua=15.449, cin_ff_bottom=18.48, cin_ff_middle=18.066, cin_ff_top=22.358
buffer_dc ss_cold_hv: out_low=0.64984, out_high=1.3907, gain=0.98781, inl_pct=0.010531, source_vsd_top=0.5893, source_ua_top=15.976, source_ua_bottom=16.147, source_drop_pct=1.0598, buffer_ua=16.075, cin_ff_bottom=18.343, cin_ff_middle=17.739, cin_ff_top=17.552
buffer_dc ff_hot_lv: out_low=0.28853, out_high=1.0289, gain=0.98719, inl_pct=0.062937, source_vsd_top=0.59107, source_ua_top=15.728, source_ua_bottom=15.895, source_drop_pct=1.0523, buffer_ua=15.826, cin_ff_bottom=27.571, cin_ff_middle=19.956, cin_ff_top=19.689
buffer_dc ss_cold_lowrc: out_low=0.64776, out_high=1.388, gain=0.98691, inl_pct=0.038956, source_vsd_top=0.23205, source_ua_top=15.207, source_ua_bottom=15.543, source_drop_pct=2.1669, buffer_ua=15.449, cin_ff_bottom=18.48, cin_ff_middle=18.066, cin_ff_top=22.358
buffer_dc ss_hot_lowrc: out_low=0.45305, out_high=1.1938, gain=0.9877, inl_pct=0.011231, source_vsd_top=0.42617, source_ua_top=15.628, source_ua_bottom=15.835, source_drop_pct=1.31, buffer_ua=15.758, cin_ff_bottom=20.466, cin_ff_middle=18.987, cin_ff_top=19.555
buffer_dc ff_cold_highrc: out_low=0.48534, out_high=1.2263, gain=0.98793, inl_pct=0.016479, source_vsd_top=0.75372, source_ua_top=16.052, source_ua_bottom=16.203, source_drop_pct=0.93639, buffer_ua=16.137, cin_ff_bottom=19.569, cin_ff_middle=18.477, cin_ff_top=18.129
buffer_dc ff_hot_highrc: out_low=0.29099, out_high=1.0316, gain=0.98749, inl_pct=0.066391, source_vsd_top=0.94839, source_ua_top=16.358, source_ua_bottom=16.488, source_drop_pct=0.78796, buffer_ua=16.429, cin_ff_bottom=27.429, cin_ff_middle=19.772, cin_ff_top=19.158
Not a sign-off. Schematic of lepca_buffer; runs in build/signoff/crossings/buffer_dc/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml readout --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/readout -j 8
readout ss_cold_lowcap: cds_fs_v=0.67699, cds_dark_v=0.00045327, settle_ns=205.44, settle_rising_ns=205.44, settle_step_v=0.64912, settle_falling_ns=16.485, fall_error_mv=0.1389, settle_acc_fall_ns=136.64, drift_mv_per_us=0.27769, leakage_pa=4.7744, cf_ff=17.193, pd_droop_mv=-0.0010233, power_mw=1.3273, supply_ua=809.32, vo_reset_sample_v=0.52964, vo_signal_sample_v=1.2286, sfg_reset_v=-0.017136, sfg_signal_v=0.66861, out_reset_v=0.63171, out_signal_v=1.3087
readout ss_cold_hv: cds_fs_v=0.49704, cds_dark_v=0.00019541, settle_ns=230.77, settle_rising_ns=230.77, settle_step_v=0.65052, settle_falling_ns=14.159, fall_error_mv=0.11808, settle_acc_fall_ns=154.6, drift_mv_per_us=0.20207, leakage_pa=4.7554, cf_ff=23.533, pd_droop_mv=-0.001907, power_mw=1.6968, supply_ua=847, vo_reset_sample_v=0.57704, vo_signal_sample_v=1.0877, sfg_reset_v=0.027735, sfg_signal_v=0.53092, out_reset_v=0.67806, out_signal_v=1.1751
readout ff_hot_lv: cds_fs_v=0.67651, cds_dark_v=0.00045931, settle_ns=293, settle_rising_ns=293, settle_step_v=0.62127, settle_falling_ns=21.282, fall_error_mv=0.40509, settle_acc_fall_ns=207.27, drift_mv_per_us=0.98627, leakage_pa=16.998, cf_ff=17.235, pd_droop_mv=-0.0023193, power_mw=1.3535, supply_ua=825.49, vo_reset_sample_v=0.55015, vo_signal_sample_v=1.2474, sfg_reset_v=0.003055, sfg_signal_v=0.68837, out_reset_v=0.29181, out_signal_v=0.96832
readout ss_cold_lowrc: cds_fs_v=0.67699, cds_dark_v=0.00046144, settle_ns=202.96, settle_rising_ns=202.96, settle_step_v=0.64912, settle_falling_ns=15.517, fall_error_mv=0.14265, settle_acc_fall_ns=135.42, drift_mv_per_us=0.27811, leakage_pa=4.7815, cf_ff=17.193, pd_droop_mv=-0.0010233, power_mw=1.3273, supply_ua=809.33, vo_reset_sample_v=0.52929, vo_signal_sample_v=1.2282, sfg_reset_v=-0.017484, sfg_signal_v=0.66827, out_reset_v=0.63137, out_signal_v=1.3084
readout ss_hot_lowrc: cds_fs_v=0.67831, cds_dark_v=0.00077914, settle_ns=261.5, settle_rising_ns=261.5, settle_step_v=0.64716, settle_falling_ns=14.854, fall_error_mv=0.32939, settle_acc_fall_ns=178.42, drift_mv_per_us=0.98635, leakage_pa=16.952, cf_ff=17.187, pd_droop_mv=-0.004406, power_mw=1.3429, supply_ua=818.93, vo_reset_sample_v=0.53889, vo_signal_sample_v=1.2381, sfg_reset_v=-0.0079915, sfg_signal_v=0.67874, out_reset_v=0.4458, out_signal_v=1.1241
readout ff_cold_highrc: cds_fs_v=0.49752, cds_dark_v=2.4822e-05, settle_ns=252.92, settle_rising_ns=252.92, settle_step_v=0.63101, settle_falling_ns=14.229, fall_error_mv=0.12796, settle_acc_fall_ns=175.47, drift_mv_per_us=0.20134, leakage_pa=4.7444, cf_ff=23.564, pd_droop_mv=-0.001889, power_mw=1.7074, supply_ua=852.32, vo_reset_sample_v=0.58795, vo_signal_sample_v=1.0979, sfg_reset_v=0.03794, sfg_signal_v=0.54157, out_reset_v=0.52326, out_signal_v=1.0208
readout ff_hot_highrc: cds_fs_v=0.496, cds_dark_v=-0.00032118, settle_ns=333.91, settle_rising_ns=333.91, settle_step_v=0.62934, settle_falling_ns=19.575, fall_error_mv=0.29001, settle_acc_fall_ns=233.49, drift_mv_per_us=0.71717, leakage_pa=16.927, cf_ff=23.602, pd_droop_mv=-0.0045101, power_mw=1.7229, supply_ua=860.15, vo_reset_sample_v=0.59444, vo_signal_sample_v=1.1036, sfg_reset_v=0.044788, sfg_signal_v=0.54707, out_reset_v=0.33526, out_signal_v=0.83125
readout ss_cold_lowcap temp=85 vdd=1.62: cds_fs_v=0.6783, cds_dark_v=0.0007738, settle_ns=264.23, settle_rising_ns=264.23, settle_step_v=0.64716, settle_falling_ns=16.676, fall_error_mv=0.32215, settle_acc_fall_ns=179.79, drift_mv_per_us=0.98637, leakage_pa=16.953, cf_ff=17.187, pd_droop_mv=-0.004406, power_mw=1.3429, supply_ua=818.93, vo_reset_sample_v=0.53939, vo_signal_sample_v=1.2386, sfg_reset_v=-0.0074922, sfg_signal_v=0.67923, out_reset_v=0.44629, out_signal_v=1.1246
readout ss_cold_hv temp=85 vdd=1.62: cds_fs_v=0.49723, cds_dark_v=0.00032683, settle_ns=313.63, settle_rising_ns=313.63, settle_step_v=0.67152, settle_falling_ns=22.296, fall_error_mv=0.2463, settle_acc_fall_ns=188.92, drift_mv_per_us=0.71926, leakage_pa=16.926, cf_ff=23.532, pd_droop_mv=-0.0044586, power_mw=1.3448, supply_ua=820.11, vo_reset_sample_v=0.54332, vo_signal_sample_v=1.0539, sfg_reset_v=-0.0042806, sfg_signal_v=0.49915, out_reset_v=0.44946, out_signal_v=0.9467
readout ff_hot_lv temp=85 vdd=1.62: cds_fs_v=0.67651, cds_dark_v=0.00045931, settle_ns=293, settle_rising_ns=293, settle_step_v=0.62127, settle_falling_ns=21.282, fall_error_mv=0.40509, settle_acc_fall_ns=207.27, drift_mv_per_us=0.98627, leakage_pa=16.998, cf_ff=17.235, pd_droop_mv=-0.0023193, power_mw=1.3535, supply_ua=825.49, vo_reset_sample_v=0.55015, vo_signal_sample_v=1.2474, sfg_reset_v=0.003055, sfg_signal_v=0.68837, out_reset_v=0.29181, out_signal_v=0.96832
readout ss_cold_lowrc temp=85 vdd=1.62: cds_fs_v=0.67831, cds_dark_v=0.00077914, settle_ns=261.5, settle_rising_ns=261.5, settle_step_v=0.64716, settle_falling_ns=14.854, fall_error_mv=0.32939, settle_acc_fall_ns=178.42, drift_mv_per_us=0.98635, leakage_pa=16.952, cf_ff=17.187, pd_droop_mv=-0.004406, power_mw=1.3429, supply_ua=818.93, vo_reset_sample_v=0.53889, vo_signal_sample_v=1.2381, sfg_reset_v=-0.0079915, sfg_signal_v=0.67874, out_reset_v=0.4458, out_signal_v=1.1241
readout ss_hot_lowrc temp=85 vdd=1.62: cds_fs_v=0.67831, cds_dark_v=0.00077914, settle_ns=261.5, settle_rising_ns=261.5, settle_step_v=0.64716, settle_falling_ns=14.854, fall_error_mv=0.32939, settle_acc_fall_ns=178.42, drift_mv_per_us=0.98635, leakage_pa=16.952, cf_ff=17.187, pd_droop_mv=-0.004406, power_mw=1.3429, supply_ua=818.93, vo_reset_sample_v=0.53889, vo_signal_sample_v=1.2381, sfg_reset_v=-0.0079915, sfg_signal_v=0.67874, out_reset_v=0.4458, out_signal_v=1.1241
readout ff_cold_highrc temp=85 vdd=1.62: cds_fs_v=0.49566, cds_dark_v=1.8807e-06, settle_ns=350.33, settle_rising_ns=350.33, settle_step_v=0.65197, settle_falling_ns=21.607, fall_error_mv=0.28545, settle_acc_fall_ns=219.31, drift_mv_per_us=0.71789, leakage_pa=16.943, cf_ff=23.601, pd_droop_mv=-0.0045258, power_mw=1.3555, supply_ua=826.72, vo_reset_sample_v=0.55218, vo_signal_sample_v=1.0613, sfg_reset_v=0.0044148, sfg_signal_v=0.50669, out_reset_v=0.29315, out_signal_v=0.78881
readout ff_hot_highrc temp=85 vdd=1.62: cds_fs_v=0.49566, cds_dark_v=1.8807e-06, settle_ns=350.33, settle_rising_ns=350.33, settle_step_v=0.65197, settle_falling_ns=21.607, fall_error_mv=0.28545, settle_acc_fall_ns=219.31, drift_mv_per_us=0.71789, leakage_pa=16.943, cf_ff=23.601, pd_droop_mv=-0.0045258, power_mw=1.3555, supply_ua=826.72, vo_reset_sample_v=0.55218, vo_signal_sample_v=1.0613, sfg_reset_v=0.0044148, sfg_signal_v=0.50669, out_reset_v=0.29315, out_signal_v=0.78881
row function_tt, met on the schematic: 0.495996 V (at least 0.42, at most 0.78) at ff_hot_highrc; 7 values from 0.496 to 0.67831
row function, met on the schematic: 0.495996 V (at least 0.42, at most 0.78) at ff_hot_highrc; 7 values from 0.496 to 0.67831
row settling, met on the schematic: 333.906 ns (at most 400) at ff_hot_highrc; 7 values from 202.96 to 333.91
row power, missed on the schematic: 1.7229 mW (at most 1.6) at ff_hot_highrc; 7 values from 1.3273 to 1.7229, 3 outside
row settling_fast_hot, met on the schematic: 350.332 ns (at most 400) at ff_cold_highrc temp=85 vdd=1.62; 7 values from 261.5 to 350.33
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/readout/spec
(exit status 1)
```

```
$ signoff sim benches/crossings/sim.toml linearity --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/linearity -j 8
linearity ss_cold_lowcap: inl_pct=0.085554, cds_zero_v=0.00027114, cds_full_v=0.67684
linearity ss_cold_hv: inl_pct=0.13656, cds_zero_v=5.9531e-05, cds_full_v=0.49692
linearity ff_hot_lv: inl_pct=0.14539, cds_zero_v=0.00010535, cds_full_v=0.67627
linearity ss_cold_lowrc: inl_pct=0.085367, cds_zero_v=0.00027787, cds_full_v=0.67684
linearity ss_hot_lowrc: inl_pct=0.088791, cds_zero_v=0.00046617, cds_full_v=0.67807
linearity ff_cold_highrc: inl_pct=0.084922, cds_zero_v=-0.00012337, cds_full_v=0.4974
linearity ff_hot_highrc: inl_pct=0.10562, cds_zero_v=-0.00060275, cds_full_v=0.49581
linearity ss_cold_lowcap temp=85 vdd=1.62: inl_pct=0.088928, cds_zero_v=0.00045814, cds_full_v=0.67807
linearity ss_cold_lowcap temp=85 vdd=1.98: inl_pct=0.1345, cds_zero_v=0.00030113, cds_full_v=0.67934
linearity ss_cold_hv temp=85 vdd=1.62: inl_pct=0.094979, cds_zero_v=9.9132e-05, cds_full_v=0.49706
linearity ss_cold_hv temp=85 vdd=1.98: inl_pct=0.10813, cds_zero_v=-3.9918e-05, cds_full_v=0.49735
linearity ff_hot_lv temp=85 vdd=1.62: inl_pct=0.14539, cds_zero_v=0.00010535, cds_full_v=0.67627
linearity ff_hot_lv temp=85 vdd=1.98: inl_pct=0.15182, cds_zero_v=-0.00026753, cds_full_v=0.67766
linearity ss_cold_lowrc temp=85 vdd=1.62: inl_pct=0.088791, cds_zero_v=0.00046617, cds_full_v=0.67807
linearity ss_cold_lowrc temp=85 vdd=1.98: inl_pct=0.13695, cds_zero_v=0.00033093, cds_full_v=0.67933
linearity ss_hot_lowrc temp=85 vdd=1.62: inl_pct=0.088791, cds_zero_v=0.00046617, cds_full_v=0.67807
linearity ss_hot_lowrc temp=85 vdd=1.98: inl_pct=0.13695, cds_zero_v=0.00033093, cds_full_v=0.67933
linearity ff_cold_highrc temp=85 vdd=1.62: inl_pct=0.15838, cds_zero_v=-0.00027427, cds_full_v=0.49547
linearity ff_cold_highrc temp=85 vdd=1.98: inl_pct=0.10562, cds_zero_v=-0.00060275, cds_full_v=0.49581
linearity ff_hot_highrc temp=85 vdd=1.62: inl_pct=0.15838, cds_zero_v=-0.00027427, cds_full_v=0.49547
linearity ff_hot_highrc temp=85 vdd=1.98: inl_pct=0.10562, cds_zero_v=-0.00060275, cds_full_v=0.49581
row inl, met on the schematic: 0.145387 % (at most 0.2) at ff_hot_lv; 7 values from 0.084922 to 0.14539
row inl_fast_hot, met on the schematic: 0.158382 % (at most 0.2) at ff_cold_highrc temp=85 vdd=1.62; 14 values from 0.088791 to 0.15838
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/linearity/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml dark --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/dark -j 8
dark ss_cold_lowcap: offset_mv=0.27114, flush_cds_mv=-33.379
dark ss_cold_hv: offset_mv=0.059531, flush_cds_mv=-28.533
dark ff_hot_lv: offset_mv=0.10535, flush_cds_mv=-36.41
dark ss_cold_lowrc: offset_mv=0.27787, flush_cds_mv=-33.372
dark ss_hot_lowrc: offset_mv=0.46618, flush_cds_mv=-34.301
dark ff_cold_highrc: offset_mv=-0.12337, flush_cds_mv=-29.273
dark ff_hot_highrc: offset_mv=-0.60275, flush_cds_mv=-30.998
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/dark/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml memory --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/memory -j 8
memory ss_cold_lowcap: dark_mv=0.27114, memory_mv=0.012072, recovery_mv=0.081057, flush_cds_mv=-33.379
memory ss_cold_hv: dark_mv=0.059531, memory_mv=0.0080458, recovery_mv=-0.0038293, flush_cds_mv=-28.533
memory ff_hot_lv: dark_mv=0.10535, memory_mv=0.065102, recovery_mv=0.45425, flush_cds_mv=-36.41
memory ss_cold_lowrc: dark_mv=0.27787, memory_mv=0.015275, recovery_mv=0.083941, flush_cds_mv=-33.372
memory ss_hot_lowrc: dark_mv=0.46618, memory_mv=0.056784, recovery_mv=0.18247, flush_cds_mv=-34.301
memory ff_cold_highrc: dark_mv=-0.12337, memory_mv=0.0316, recovery_mv=0.042655, flush_cds_mv=-29.273
memory ff_hot_highrc: dark_mv=-0.60275, memory_mv=0.073118, recovery_mv=0.090677, flush_cds_mv=-30.998
row memory, met on the schematic: 0.0731184 mV (at least -0.3, at most 0.3) at ff_hot_highrc; 7 values from 0.0080458 to 0.073118
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/memory/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml noise --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/noise -j 8
noise ss_cold_lowcap: read_noise_e=113.42, noise_ota_cds_e=97.76, noise_photodiode_e=56.199, noise_buffer_e=12.201, noise_frozen_e=25.854, noise_reset_sample_e=77.482, noise_signal_sample_e=75.16, cf_ff=17.203, cpd_ff=13.463, uv_per_e=9.3133, chain_gain=0.97449, vo_op_reset_v=0.52999, vo_tran_reset_v=0.52999, vo_op_signal_v=0.8795, vo_tran_signal_v=0.8795, vo_op_transfer_v=0.84195, vo_tran_transfer_v=0.84195, servo_reset_pa=-4.7468, servo_signal_pa=30.204, servo_transfer_pa=25.399, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+15
noise ss_cold_hv: read_noise_e=131.07, noise_ota_cds_e=111.48, noise_photodiode_e=67.155, noise_buffer_e=15.534, noise_frozen_e=30.263, noise_reset_sample_e=88.172, noise_signal_sample_e=87.841, cf_ff=23.543, cpd_ff=18.933, uv_per_e=6.8054, chain_gain=0.97655, vo_op_reset_v=0.57901, vo_tran_reset_v=0.57901, vo_op_signal_v=0.83429, vo_tran_signal_v=0.83429, vo_op_transfer_v=0.78677, vo_tran_transfer_v=0.78677, servo_reset_pa=0.24958, servo_signal_pa=25.778, servo_transfer_pa=19.976, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+16
noise ff_hot_lv: read_noise_e=150.28, noise_ota_cds_e=132.77, noise_photodiode_e=67.366, noise_buffer_e=20.424, noise_frozen_e=25.899, noise_reset_sample_e=102.5, noise_signal_sample_e=101.94, cf_ff=17.243, cpd_ff=13.261, uv_per_e=9.2919, chain_gain=0.97627, vo_op_reset_v=0.55148, vo_tran_reset_v=0.55148, vo_op_signal_v=0.89978, vo_tran_signal_v=0.89978, vo_op_transfer_v=0.85264, vo_tran_transfer_v=0.85264, servo_reset_pa=-14.29, servo_signal_pa=20.542, servo_transfer_pa=14.884, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+12, sweep_top_reset_release_hz=1e+16
noise ss_cold_lowrc: read_noise_e=113.53, noise_ota_cds_e=97.885, noise_photodiode_e=56.198, noise_buffer_e=12.201, noise_frozen_e=23.732, noise_reset_sample_e=77.485, noise_signal_sample_e=75.289, cf_ff=17.203, cpd_ff=13.463, uv_per_e=9.3133, chain_gain=0.97449, vo_op_reset_v=0.52963, vo_tran_reset_v=0.52963, vo_op_signal_v=0.87912, vo_tran_signal_v=0.87912, vo_op_transfer_v=0.84159, vo_tran_transfer_v=0.84159, servo_reset_pa=-4.7837, servo_signal_pa=30.166, servo_transfer_pa=25.362, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+16
noise ss_hot_lowrc: read_noise_e=142.37, noise_ota_cds_e=124.06, noise_photodiode_e=68.057, noise_buffer_e=15.69, noise_frozen_e=27.885, noise_reset_sample_e=95.623, noise_signal_sample_e=94.246, cf_ff=17.205, cpd_ff=13.493, uv_per_e=9.3121, chain_gain=0.97655, vo_op_reset_v=0.53976, vo_tran_reset_v=0.53976, vo_op_signal_v=0.88957, vo_tran_signal_v=0.88957, vo_op_transfer_v=0.84928, vo_tran_transfer_v=0.84928, servo_reset_pa=-15.192, servo_signal_pa=19.79, servo_transfer_pa=14.441, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+12, sweep_top_reset_release_hz=1e+16
noise ff_cold_highrc: read_noise_e=134.78, noise_ota_cds_e=116.6, noise_photodiode_e=65.886, noise_buffer_e=15.07, noise_frozen_e=27.493, noise_reset_sample_e=92.487, noise_signal_sample_e=92.432, cf_ff=23.565, cpd_ff=18.738, uv_per_e=6.799, chain_gain=0.97995, vo_op_reset_v=0.5903, vo_tran_reset_v=0.5903, vo_op_signal_v=0.84555, vo_tran_signal_v=0.84555, vo_op_transfer_v=0.79157, vo_tran_transfer_v=0.79157, servo_reset_pa=1.4491, servo_signal_pa=26.975, servo_transfer_pa=20.544, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+16
noise ff_hot_highrc: read_noise_e=169.08, noise_ota_cds_e=146.81, noise_photodiode_e=79.608, noise_buffer_e=26.426, noise_frozen_e=33.117, noise_reset_sample_e=114.48, noise_signal_sample_e=114.54, cf_ff=23.588, cpd_ff=18.731, uv_per_e=6.7923, chain_gain=0.97818, vo_op_reset_v=0.59797, vo_tran_reset_v=0.59797, vo_op_signal_v=0.85172, vo_tran_signal_v=0.85172, vo_op_transfer_v=0.7976, vo_tran_transfer_v=0.7976, servo_reset_pa=-9.5189, servo_signal_pa=15.858, servo_transfer_pa=9.5033, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+12, sweep_top_reset_release_hz=1e+16
row read_noise, met on the schematic: 169.081 e- (at most 250) at ff_hot_highrc; 7 values from 113.42 to 169.08
row read_noise_stretch, missed on the schematic: 169.081 e- (at most 150) at ff_hot_highrc; 7 values from 113.42 to 169.08, 2 outside
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/noise/spec
(exit status 0)
```
