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
$ signoff sim benches/crossings/sim.toml core_dc --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/core_dc -j 6 --schematic
core_dc ss_cold_lowcap: ota_ua=788.59, bias_ua=29.169, unit_ua=5.3248, r_rst_ohm=355.16, vbp_v=0.38859, vbpc_v=0.40265, vbn_v=1.0241, vbnc_v=1.0736, tail_vsd_v=0.51111, pair_vsd_v=0.81189, fold_v=0.297, mirror_v=0.66326, top_vsd_v=0.39079, out1_v=0.74353, gm1_ms=2.2732, fold_pole_mhz=862.02, gamma_n_1mhz=4.798, gamma_n_10mhz=2.6257, a_dc_min_db=95.247, a_dc_min_vo=1.35, a_dc_045_db=98.415
core_dc ss_cold_hv: ota_ua=798.15, bias_ua=29.746, unit_ua=5.2995, r_rst_ohm=151.56, vbp_v=0.74894, vbpc_v=0.75558, vbn_v=1.0243, vbnc_v=1.074, tail_vsd_v=0.871, pair_vsd_v=0.81167, fold_v=0.29733, mirror_v=1.0241, top_vsd_v=0.40483, out1_v=0.7456, gm1_ms=2.2848, fold_pole_mhz=867.37, gamma_n_1mhz=4.8054, gamma_n_10mhz=2.6418, a_dc_min_db=99.528, a_dc_min_vo=0.52, a_dc_045_db=98.791
core_dc ff_hot_lv: ota_ua=780.98, bias_ua=29.77, unit_ua=5.3028, r_rst_ohm=296.31, vbp_v=0.56432, vbpc_v=0.58251, vbn_v=1.007, vbnc_v=1.0751, tail_vsd_v=0.86814, pair_vsd_v=0.37082, fold_v=0.38104, mirror_v=0.96278, top_vsd_v=0.53395, out1_v=0.60654, gm1_ms=1.5879, fold_pole_mhz=758.99, gamma_n_1mhz=4.2682, gamma_n_10mhz=2.8835, a_dc_min_db=82.835, a_dc_min_vo=1.35, a_dc_045_db=82.756
core_dc ss_cold_lowrc: ota_ua=788.28, bias_ua=29.169, unit_ua=5.3248, r_rst_ohm=355.16, vbp_v=0.38859, vbpc_v=0.40265, vbn_v=1.0241, vbnc_v=1.0736, tail_vsd_v=0.51104, pair_vsd_v=0.81185, fold_v=0.29712, mirror_v=0.66378, top_vsd_v=0.39098, out1_v=0.7435, gm1_ms=2.2671, fold_pole_mhz=861.96, gamma_n_1mhz=4.7976, gamma_n_10mhz=2.6202, a_dc_min_db=95.232, a_dc_min_vo=1.35, a_dc_045_db=98.419
core_dc ss_hot_lowrc: ota_ua=783.47, bias_ua=29.043, unit_ua=5.2976, r_rst_ohm=397.28, vbp_v=0.54083, vbpc_v=0.46155, vbn_v=1.0548, vbnc_v=1.1316, tail_vsd_v=0.68031, pair_vsd_v=0.53968, fold_v=0.40001, mirror_v=0.79197, top_vsd_v=0.48426, out1_v=0.6905, gm1_ms=1.7698, fold_pole_mhz=782.97, gamma_n_1mhz=4.1337, gamma_n_10mhz=2.7773, a_dc_min_db=88.268, a_dc_min_vo=1.35, a_dc_045_db=93.482
core_dc ff_cold_highrc: ota_ua=792.47, bias_ua=30.882, unit_ua=5.3093, r_rst_ohm=86.34, vbp_v=0.7718, vbpc_v=0.88901, vbn_v=0.97963, vbnc_v=1.0231, tail_vsd_v=1.0643, pair_vsd_v=0.6324, fold_v=0.28328, mirror_v=1.1972, top_vsd_v=0.44511, out1_v=0.66042, gm1_ms=2.0753, fold_pole_mhz=839.58, gamma_n_1mhz=4.9627, gamma_n_10mhz=2.784, a_dc_min_db=90.886, a_dc_min_vo=0.52, a_dc_045_db=89.774
core_dc ff_hot_highrc: ota_ua=791.05, bias_ua=30.623, unit_ua=5.3023, r_rst_ohm=165.2, vbp_v=0.92433, vbpc_v=0.93643, vbn_v=1.0084, vbnc_v=1.0772, tail_vsd_v=1.2278, pair_vsd_v=0.37012, fold_v=0.38211, mirror_v=1.3205, top_vsd_v=0.5467, out1_v=0.60844, gm1_ms=1.6049, fold_pole_mhz=769.11, gamma_n_1mhz=4.2918, gamma_n_10mhz=2.9107, a_dc_min_db=84.183, a_dc_min_vo=0.52, a_dc_045_db=82.921
Not a sign-off. Schematic of lepca_core; runs in build/signoff/crossings/core_dc/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml stability --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/stability -j 6
stability ss_cold_lowcap: pm_readout_deg=89.814, pm_reset_deg=45.97, fc_readout_mhz=4.5126, pm_reset_cr_deg=45.97, fc_reset_cr_mhz=235.49, pm_reset_nocr_deg=33.328, fc_reset_nocr_mhz=293.37, vo_op_readout_v=0.89966, vo_op_reset_v=0.55071, bl_dc_pa=34.421
stability ss_cold_hv: pm_readout_deg=90.359, pm_reset_deg=58.985, fc_readout_mhz=4.0606, pm_reset_cr_deg=58.985, fc_reset_cr_mhz=216.33, pm_reset_nocr_deg=40.494, fc_reset_nocr_mhz=317.34, vo_op_readout_v=0.89966, vo_op_reset_v=0.5506, bl_dc_pa=34.432
stability ff_hot_lv: pm_readout_deg=88.757, pm_reset_deg=46.763, fc_readout_mhz=2.7056, pm_reset_cr_deg=46.763, fc_reset_cr_mhz=120.1, pm_reset_nocr_deg=48.709, fc_reset_nocr_mhz=141.62, vo_op_readout_v=0.89958, vo_op_reset_v=0.55024, bl_dc_pa=41.927
stability ss_cold_lowrc: pm_readout_deg=89.221, pm_reset_deg=46.881, fc_readout_mhz=4.4943, pm_reset_cr_deg=46.881, fc_reset_cr_mhz=184.46, pm_reset_nocr_deg=41.943, fc_reset_nocr_mhz=223.22, vo_op_readout_v=0.89966, vo_op_reset_v=0.55092, bl_dc_pa=34.4
stability ss_hot_lowrc: pm_readout_deg=88.717, pm_reset_deg=45.819, fc_readout_mhz=3.2572, pm_reset_cr_deg=45.819, fc_reset_cr_mhz=136.53, pm_reset_nocr_deg=42.729, fc_reset_nocr_mhz=162.99, vo_op_readout_v=0.89958, vo_op_reset_v=0.55093, bl_dc_pa=41.856
stability ff_cold_highrc: pm_readout_deg=89.769, pm_reset_deg=65.586, fc_readout_mhz=3.6486, pm_reset_cr_deg=65.586, fc_reset_cr_mhz=187.32, pm_reset_nocr_deg=54.074, fc_reset_nocr_mhz=282.47, vo_op_readout_v=0.89965, vo_op_reset_v=0.55035, bl_dc_pa=34.459
stability ff_hot_highrc: pm_readout_deg=89.43, pm_reset_deg=63.933, fc_readout_mhz=2.4733, pm_reset_cr_deg=63.933, fc_reset_cr_mhz=120.86, pm_reset_nocr_deg=65.169, fc_reset_nocr_mhz=159.88, vo_op_readout_v=0.89958, vo_op_reset_v=0.54975, bl_dc_pa=41.987
stability ss_cold_lowcap temp=85 vdd=1.62: pm_readout_deg=89.142, pm_reset_deg=49.638, fc_readout_mhz=3.2897, pm_reset_cr_deg=49.638, fc_reset_cr_mhz=165.77, pm_reset_nocr_deg=40.027, fc_reset_nocr_mhz=207.53, vo_op_readout_v=0.89958, vo_op_reset_v=0.55053, bl_dc_pa=41.9
stability ss_cold_hv temp=85 vdd=1.62: pm_readout_deg=89.46, pm_reset_deg=60.214, fc_readout_mhz=2.9592, pm_reset_cr_deg=60.214, fc_reset_cr_mhz=139.34, pm_reset_nocr_deg=51.188, fc_reset_nocr_mhz=178.96, vo_op_readout_v=0.89958, vo_op_reset_v=0.55053, bl_dc_pa=41.9
stability ff_hot_lv temp=85 vdd=1.62: pm_readout_deg=88.757, pm_reset_deg=46.763, fc_readout_mhz=2.7056, pm_reset_cr_deg=46.763, fc_reset_cr_mhz=120.1, pm_reset_nocr_deg=48.709, fc_reset_nocr_mhz=141.62, vo_op_readout_v=0.89958, vo_op_reset_v=0.55024, bl_dc_pa=41.927
stability ss_cold_lowrc temp=85 vdd=1.62: pm_readout_deg=88.717, pm_reset_deg=45.819, fc_readout_mhz=3.2572, pm_reset_cr_deg=45.819, fc_reset_cr_mhz=136.53, pm_reset_nocr_deg=42.729, fc_reset_nocr_mhz=162.99, vo_op_readout_v=0.89958, vo_op_reset_v=0.55093, bl_dc_pa=41.856
stability ss_hot_lowrc temp=85 vdd=1.62: pm_readout_deg=88.717, pm_reset_deg=45.819, fc_readout_mhz=3.2572, pm_reset_cr_deg=45.819, fc_reset_cr_mhz=136.53, pm_reset_nocr_deg=42.729, fc_reset_nocr_mhz=162.99, vo_op_readout_v=0.89958, vo_op_reset_v=0.55093, bl_dc_pa=41.856
stability ff_cold_highrc temp=85 vdd=1.62: pm_readout_deg=89.391, pm_reset_deg=63.023, fc_readout_mhz=2.455, pm_reset_cr_deg=63.023, fc_reset_cr_mhz=114.71, pm_reset_nocr_deg=61.735, fc_reset_nocr_mhz=146.92, vo_op_readout_v=0.89958, vo_op_reset_v=0.54987, bl_dc_pa=41.972
stability ff_hot_highrc temp=85 vdd=1.62: pm_readout_deg=89.391, pm_reset_deg=63.023, fc_readout_mhz=2.455, pm_reset_cr_deg=63.023, fc_reset_cr_mhz=114.71, pm_reset_nocr_deg=61.735, fc_reset_nocr_mhz=146.92, vo_op_readout_v=0.89958, vo_op_reset_v=0.54987, bl_dc_pa=41.972
row pm_readout, met on the schematic: 88.7168 deg (at least 55) at ss_hot_lowrc; 7 values from 88.717 to 90.359
row pm_reset, met on the schematic: 45.8189 deg (at least 45) at ss_hot_lowrc; 7 values from 45.819 to 65.586
row pm_reset_fast_hot, met on the schematic: 45.8189 deg (at least 45) at ss_cold_lowrc temp=85 vdd=1.62; 7 values from 45.819 to 63.023
Not a sign-off. Schematic of lepca_cds; runs in build/signoff/crossings/stability/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml cds_ron --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/cds_ron -j 6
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
$ signoff sim benches/crossings/sim.toml cds_droop --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/cds_droop -j 6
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
$ signoff sim benches/crossings/sim.toml buffer_dc --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/buffer_dc -j 6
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
$ signoff sim benches/crossings/sim.toml readout --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/readout -j 6
readout ss_cold_lowcap: cds_fs_v=0.67526, cds_dark_v=0.00042995, settle_ns=220.5, settle_rising_ns=220.5, settle_step_v=0.66273, settle_falling_ns=19.991, fall_error_mv=0.1532, settle_acc_fall_ns=125.93, drift_mv_per_us=0.18838, leakage_pa=3.2478, cf_ff=17.24, pd_droop_mv=-0.0010589, power_mw=1.3408, supply_ua=827.64, vo_reset_sample_v=0.57537, vo_signal_sample_v=1.2724, sfg_reset_v=0.027519, sfg_signal_v=0.71157, out_reset_v=0.6775, out_signal_v=1.3528
readout ss_cold_hv: cds_fs_v=0.49645, cds_dark_v=0.00030667, settle_ns=267.96, settle_rising_ns=267.96, settle_step_v=0.68096, settle_falling_ns=26.532, fall_error_mv=0.10476, settle_acc_fall_ns=130.58, drift_mv_per_us=0.1371, leakage_pa=3.2324, cf_ff=23.577, pd_droop_mv=-0.0019399, power_mw=1.6613, supply_ua=839.03, vo_reset_sample_v=0.6206, vo_signal_sample_v=1.1303, sfg_reset_v=0.070497, sfg_signal_v=0.57307, out_reset_v=0.71992, out_signal_v=1.2164
readout ff_hot_lv: cds_fs_v=0.67588, cds_dark_v=0.00069775, settle_ns=313.94, settle_rising_ns=313.94, settle_step_v=0.63892, settle_falling_ns=29.81, fall_error_mv=0.38466, settle_acc_fall_ns=196.89, drift_mv_per_us=0.32988, leakage_pa=5.6934, cf_ff=17.259, pd_droop_mv=-0.0025428, power_mw=1.3414, supply_ua=827.99, vo_reset_sample_v=0.5894, vo_signal_sample_v=1.2856, sfg_reset_v=0.041512, sfg_signal_v=0.72598, out_reset_v=0.33058, out_signal_v=1.0065
readout ss_cold_lowrc: cds_fs_v=0.67525, cds_dark_v=0.00042803, settle_ns=219.38, settle_rising_ns=219.38, settle_step_v=0.6629, settle_falling_ns=19.391, fall_error_mv=0.15068, settle_acc_fall_ns=125.39, drift_mv_per_us=0.18872, leakage_pa=3.2536, cf_ff=17.24, pd_droop_mv=-0.0010603, power_mw=1.3403, supply_ua=827.34, vo_reset_sample_v=0.575, vo_signal_sample_v=1.272, sfg_reset_v=0.027162, sfg_signal_v=0.7112, out_reset_v=0.67715, out_signal_v=1.3524
readout ss_hot_lowrc: cds_fs_v=0.67663, cds_dark_v=0.00076059, settle_ns=276.8, settle_rising_ns=276.8, settle_step_v=0.66195, settle_falling_ns=29.226, fall_error_mv=0.32384, settle_acc_fall_ns=169.58, drift_mv_per_us=0.33164, leakage_pa=5.7159, cf_ff=17.235, pd_droop_mv=-0.004452, power_mw=1.3336, supply_ua=823.21, vo_reset_sample_v=0.58005, vo_signal_sample_v=1.2772, sfg_reset_v=0.032203, sfg_signal_v=0.7172, out_reset_v=0.48656, out_signal_v=1.1632
readout ff_cold_highrc: cds_fs_v=0.49739, cds_dark_v=0.00028371, settle_ns=273.42, settle_rising_ns=273.42, settle_step_v=0.66525, settle_falling_ns=25.825, fall_error_mv=0.12433, settle_acc_fall_ns=148.74, drift_mv_per_us=0.13618, leakage_pa=3.2117, cf_ff=23.584, pd_droop_mv=-0.001912, power_mw=1.669, supply_ua=842.91, vo_reset_sample_v=0.63787, vo_signal_sample_v=1.1474, sfg_reset_v=0.087031, sfg_signal_v=0.59049, out_reset_v=0.57129, out_signal_v=1.0687
readout ff_hot_highrc: cds_fs_v=0.49664, cds_dark_v=0.00064004, settle_ns=366.25, settle_rising_ns=366.25, settle_step_v=0.6632, settle_falling_ns=34.643, fall_error_mv=0.26388, settle_acc_fall_ns=202.63, drift_mv_per_us=0.23517, leakage_pa=5.5471, cf_ff=23.587, pd_droop_mv=-0.0045308, power_mw=1.6645, supply_ua=840.67, vo_reset_sample_v=0.63254, vo_signal_sample_v=1.142, sfg_reset_v=0.082197, sfg_signal_v=0.58502, out_reset_v=0.37088, out_signal_v=0.86752
readout ss_cold_lowcap temp=85 vdd=1.62: cds_fs_v=0.67665, cds_dark_v=0.00076692, settle_ns=275.86, settle_rising_ns=275.86, settle_step_v=0.66162, settle_falling_ns=27.621, fall_error_mv=0.32967, settle_acc_fall_ns=168.84, drift_mv_per_us=0.32953, leakage_pa=5.6794, cf_ff=17.235, pd_droop_mv=-0.0044485, power_mw=1.3342, supply_ua=823.61, vo_reset_sample_v=0.58041, vo_signal_sample_v=1.2776, sfg_reset_v=0.032558, sfg_signal_v=0.71757, out_reset_v=0.48691, out_signal_v=1.1636
readout ss_cold_hv temp=85 vdd=1.62: cds_fs_v=0.4966, cds_dark_v=0.00051441, settle_ns=324.59, settle_rising_ns=324.59, settle_step_v=0.68166, settle_falling_ns=34.837, fall_error_mv=0.25365, settle_acc_fall_ns=174.87, drift_mv_per_us=0.23768, leakage_pa=5.6025, cf_ff=23.572, pd_droop_mv=-0.004476, power_mw=1.3365, supply_ua=825, vo_reset_sample_v=0.57151, vo_signal_sample_v=1.0813, sfg_reset_v=0.023373, sfg_signal_v=0.52611, out_reset_v=0.47784, out_signal_v=0.97444
readout ff_hot_lv temp=85 vdd=1.62: cds_fs_v=0.67588, cds_dark_v=0.00069775, settle_ns=313.94, settle_rising_ns=313.94, settle_step_v=0.63892, settle_falling_ns=29.81, fall_error_mv=0.38466, settle_acc_fall_ns=196.89, drift_mv_per_us=0.32988, leakage_pa=5.6934, cf_ff=17.259, pd_droop_mv=-0.0025428, power_mw=1.3414, supply_ua=827.99, vo_reset_sample_v=0.5894, vo_signal_sample_v=1.2856, sfg_reset_v=0.041512, sfg_signal_v=0.72598, out_reset_v=0.33058, out_signal_v=1.0065
readout ss_cold_lowrc temp=85 vdd=1.62: cds_fs_v=0.67663, cds_dark_v=0.00076059, settle_ns=276.8, settle_rising_ns=276.8, settle_step_v=0.66195, settle_falling_ns=29.226, fall_error_mv=0.32384, settle_acc_fall_ns=169.58, drift_mv_per_us=0.33164, leakage_pa=5.7159, cf_ff=17.235, pd_droop_mv=-0.004452, power_mw=1.3336, supply_ua=823.21, vo_reset_sample_v=0.58005, vo_signal_sample_v=1.2772, sfg_reset_v=0.032203, sfg_signal_v=0.7172, out_reset_v=0.48656, out_signal_v=1.1632
readout ss_hot_lowrc temp=85 vdd=1.62: cds_fs_v=0.67663, cds_dark_v=0.00076059, settle_ns=276.8, settle_rising_ns=276.8, settle_step_v=0.66195, settle_falling_ns=29.226, fall_error_mv=0.32384, settle_acc_fall_ns=169.58, drift_mv_per_us=0.33164, leakage_pa=5.7159, cf_ff=17.235, pd_droop_mv=-0.004452, power_mw=1.3336, supply_ua=823.21, vo_reset_sample_v=0.58005, vo_signal_sample_v=1.2772, sfg_reset_v=0.032203, sfg_signal_v=0.7172, out_reset_v=0.48656, out_signal_v=1.1632
readout ff_cold_highrc temp=85 vdd=1.62: cds_fs_v=0.49588, cds_dark_v=0.00048151, settle_ns=368.54, settle_rising_ns=368.54, settle_step_v=0.66439, settle_falling_ns=34.416, fall_error_mv=0.27664, settle_acc_fall_ns=203.96, drift_mv_per_us=0.23528, leakage_pa=5.5536, cf_ff=23.604, pd_droop_mv=-0.0045395, power_mw=1.3442, supply_ua=829.76, vo_reset_sample_v=0.57879, vo_signal_sample_v=1.0879, sfg_reset_v=0.030481, sfg_signal_v=0.53282, out_reset_v=0.31973, out_signal_v=0.81561
readout ff_hot_highrc temp=85 vdd=1.62: cds_fs_v=0.49588, cds_dark_v=0.00048151, settle_ns=368.54, settle_rising_ns=368.54, settle_step_v=0.66439, settle_falling_ns=34.416, fall_error_mv=0.27664, settle_acc_fall_ns=203.96, drift_mv_per_us=0.23528, leakage_pa=5.5536, cf_ff=23.604, pd_droop_mv=-0.0045395, power_mw=1.3442, supply_ua=829.76, vo_reset_sample_v=0.57879, vo_signal_sample_v=1.0879, sfg_reset_v=0.030481, sfg_signal_v=0.53282, out_reset_v=0.31973, out_signal_v=0.81561
row function_tt, met on the schematic: 0.496447 V (at least 0.42, at most 0.78) at ss_cold_hv; 7 values from 0.49645 to 0.67663
row function, met on the schematic: 0.496447 V (at least 0.42, at most 0.78) at ss_cold_hv; 7 values from 0.49645 to 0.67663
row settling, met on the schematic: 366.246 ns (at most 400) at ff_hot_highrc; 7 values from 219.38 to 366.25
row power, missed on the schematic: 1.66897 mW (at most 1.6) at ff_cold_highrc; 7 values from 1.3336 to 1.669, 3 outside
row settling_fast_hot, met on the schematic: 368.542 ns (at most 400) at ff_cold_highrc temp=85 vdd=1.62; 7 values from 275.86 to 368.54
row settling_acc_fall, met on the schematic: 202.634 ns (at most 250) at ff_hot_highrc; 7 values from 125.39 to 202.63
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/readout/spec
(exit status 1)
```

```
$ signoff sim benches/crossings/sim.toml linearity --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/linearity -j 6
linearity ss_cold_lowcap: inl_pct=0.066737, cds_zero_v=0.0003066, cds_full_v=0.6751
linearity ss_cold_hv: inl_pct=0.13868, cds_zero_v=0.00018491, cds_full_v=0.49634
linearity ff_hot_lv: inl_pct=0.08591, cds_zero_v=0.00040567, cds_full_v=0.67563
linearity ss_cold_lowrc: inl_pct=0.066582, cds_zero_v=0.00030506, cds_full_v=0.6751
linearity ss_hot_lowrc: inl_pct=0.060917, cds_zero_v=0.00051638, cds_full_v=0.67639
linearity ff_cold_highrc: inl_pct=0.076843, cds_zero_v=0.00017915, cds_full_v=0.49727
linearity ff_hot_highrc: inl_pct=0.10125, cds_zero_v=0.00040664, cds_full_v=0.49645
linearity ss_cold_lowcap temp=85 vdd=1.62: inl_pct=0.060213, cds_zero_v=0.00051904, cds_full_v=0.6764
linearity ss_cold_lowcap temp=85 vdd=1.98: inl_pct=0.10885, cds_zero_v=0.00052008, cds_full_v=0.67799
linearity ss_cold_hv temp=85 vdd=1.62: inl_pct=0.077492, cds_zero_v=0.00032113, cds_full_v=0.49641
linearity ss_cold_hv temp=85 vdd=1.98: inl_pct=0.10374, cds_zero_v=0.00040325, cds_full_v=0.49704
linearity ff_hot_lv temp=85 vdd=1.62: inl_pct=0.08591, cds_zero_v=0.00040567, cds_full_v=0.67563
linearity ff_hot_lv temp=85 vdd=1.98: inl_pct=0.12145, cds_zero_v=0.00042346, cds_full_v=0.67734
linearity ss_cold_lowrc temp=85 vdd=1.62: inl_pct=0.060917, cds_zero_v=0.00051638, cds_full_v=0.67639
linearity ss_cold_lowrc temp=85 vdd=1.98: inl_pct=0.11253, cds_zero_v=0.00051759, cds_full_v=0.67796
linearity ss_hot_lowrc temp=85 vdd=1.62: inl_pct=0.060917, cds_zero_v=0.00051638, cds_full_v=0.67639
linearity ss_hot_lowrc temp=85 vdd=1.98: inl_pct=0.11253, cds_zero_v=0.00051759, cds_full_v=0.67796
linearity ff_cold_highrc temp=85 vdd=1.62: inl_pct=0.11251, cds_zero_v=0.00024616, cds_full_v=0.49569
linearity ff_cold_highrc temp=85 vdd=1.98: inl_pct=0.10125, cds_zero_v=0.00040664, cds_full_v=0.49645
linearity ff_hot_highrc temp=85 vdd=1.62: inl_pct=0.11251, cds_zero_v=0.00024616, cds_full_v=0.49569
linearity ff_hot_highrc temp=85 vdd=1.98: inl_pct=0.10125, cds_zero_v=0.00040664, cds_full_v=0.49645
row inl, met on the schematic: 0.13868 % (at most 0.2) at ss_cold_hv; 7 values from 0.060917 to 0.13868
row inl_fast_hot, met on the schematic: 0.121448 % (at most 0.2) at ff_hot_lv temp=85 vdd=1.98; 14 values from 0.060213 to 0.12145
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/linearity/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml dark --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/dark -j 6
dark ss_cold_lowcap: offset_mv=0.3066, flush_cds_mv=-28.739
dark ss_cold_hv: offset_mv=0.18491, flush_cds_mv=-22.795
dark ff_hot_lv: offset_mv=0.40567, flush_cds_mv=-33.655
dark ss_cold_lowrc: offset_mv=0.30506, flush_cds_mv=-28.585
dark ss_hot_lowrc: offset_mv=0.51638, flush_cds_mv=-29.921
dark ff_cold_highrc: offset_mv=0.17915, flush_cds_mv=-25.218
dark ff_hot_highrc: offset_mv=0.40664, flush_cds_mv=-26.835
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/dark/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml memory --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/memory -j 6
memory ss_cold_lowcap: dark_mv=0.3066, memory_mv=-0.044651, recovery_mv=0.089987, access_stress_v=1.8011, flush_cds_mv=-28.739
memory ss_cold_hv: dark_mv=0.18491, memory_mv=-0.0062024, recovery_mv=-0.015199, access_stress_v=1.8012, flush_cds_mv=-22.795
memory ff_hot_lv: dark_mv=0.40567, memory_mv=0.022784, recovery_mv=0.51016, access_stress_v=1.801, flush_cds_mv=-33.655
memory ss_cold_lowrc: dark_mv=0.30506, memory_mv=-0.045648, recovery_mv=0.083826, access_stress_v=1.8011, flush_cds_mv=-28.585
memory ss_hot_lowrc: dark_mv=0.51638, memory_mv=-0.012512, recovery_mv=0.32293, access_stress_v=1.8011, flush_cds_mv=-29.921
memory ff_cold_highrc: dark_mv=0.17915, memory_mv=-0.021333, recovery_mv=-0.030654, access_stress_v=1.8011, flush_cds_mv=-25.218
memory ff_hot_highrc: dark_mv=0.40664, memory_mv=0.032122, recovery_mv=0.050712, access_stress_v=1.801, flush_cds_mv=-26.835
row memory, met on the schematic: -0.045648 mV (at least -0.3, at most 0.3) at ss_cold_lowrc; 7 values from -0.045648 to 0.032122
row access_stress, met on the schematic: 1.80118 V (at most 1.98) at ss_cold_hv; 7 values from 1.801 to 1.8012
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/memory/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml noise --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/noise -j 6
noise ss_cold_lowcap: read_noise_e=108.63, noise_ota_cds_e=94.269, noise_photodiode_e=52.554, noise_buffer_e=12.308, noise_frozen_e=28.231, noise_reset_sample_e=75.023, noise_signal_sample_e=73.408, cf_ff=17.254, cpd_ff=13.463, uv_per_e=9.286, chain_gain=0.97534, vo_op_reset_v=0.5761, vo_tran_reset_v=0.5761, vo_op_signal_v=0.92463, vo_tran_signal_v=0.92463, vo_op_transfer_v=0.89895, vo_tran_transfer_v=0.89895, servo_reset_pa=3.0951, servo_signal_pa=37.948, servo_transfer_pa=34.351, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+12, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+15, row_noise_e=18.111, row_noise_vref_e=0.4521, row_noise_vbot_e=9.7001, row_noise_vdd_e=15.288, ground_e_per_nv=13.1, vo_per_vdd_reset_10khz_db=-37.598 and 3 more
noise ss_cold_hv: read_noise_e=126.33, noise_ota_cds_e=108.9, noise_photodiode_e=62.118, noise_buffer_e=15.56, noise_frozen_e=31.985, noise_reset_sample_e=87.137, noise_signal_sample_e=86.739, cf_ff=23.594, cpd_ff=18.933, uv_per_e=6.7906, chain_gain=0.97711, vo_op_reset_v=0.62265, vo_tran_reset_v=0.62265, vo_op_signal_v=0.8775, vo_tran_signal_v=0.8775, vo_op_transfer_v=0.85868, vo_tran_transfer_v=0.85868, servo_reset_pa=7.7602, servo_signal_pa=33.246, servo_transfer_pa=30.334, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+12, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+16, row_noise_e=19.412, row_noise_vref_e=0.43907, row_noise_vbot_e=13.568, row_noise_vdd_e=13.876, ground_e_per_nv=16.153, vo_per_vdd_reset_10khz_db=-39.666 and 3 more
noise ff_hot_lv: read_noise_e=152.62, noise_ota_cds_e=135.98, noise_photodiode_e=66.207, noise_buffer_e=20.486, noise_frozen_e=26.958, noise_reset_sample_e=106.82, noise_signal_sample_e=106.34, cf_ff=17.286, cpd_ff=13.263, uv_per_e=9.2688, chain_gain=0.97766, vo_op_reset_v=0.59056, vo_tran_reset_v=0.59056, vo_op_signal_v=0.93876, vo_tran_signal_v=0.93876, vo_op_transfer_v=0.90832, vo_tran_transfer_v=0.90832, servo_reset_pa=11.843, servo_signal_pa=46.666, servo_transfer_pa=42.8, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+12, sweep_top_reset_release_hz=1e+16, row_noise_e=21.541, row_noise_vref_e=0.3997, row_noise_vbot_e=9.8703, row_noise_vdd_e=19.142, ground_e_per_nv=10.502, vo_per_vdd_reset_10khz_db=-35.291 and 3 more
noise ss_cold_lowrc: read_noise_e=108.84, noise_ota_cds_e=94.516, noise_photodiode_e=52.553, noise_buffer_e=12.308, noise_frozen_e=24.924, noise_reset_sample_e=75.114, noise_signal_sample_e=73.623, cf_ff=17.254, cpd_ff=13.463, uv_per_e=9.286, chain_gain=0.97534, vo_op_reset_v=0.5757, vo_tran_reset_v=0.5757, vo_op_signal_v=0.92423, vo_tran_signal_v=0.92423, vo_op_transfer_v=0.89855, vo_tran_transfer_v=0.89855, servo_reset_pa=3.0336, servo_signal_pa=37.887, servo_transfer_pa=34.289, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+12, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+16, row_noise_e=18.267, row_noise_vref_e=0.45288, row_noise_vbot_e=9.6989, row_noise_vdd_e=15.473, ground_e_per_nv=13.112, vo_per_vdd_reset_10khz_db=-37.765 and 3 more
noise ss_hot_lowrc: read_noise_e=138.31, noise_ota_cds_e=120.35, noise_photodiode_e=66.296, noise_buffer_e=15.79, noise_frozen_e=28.906, noise_reset_sample_e=93.513, noise_signal_sample_e=92.421, cf_ff=17.258, cpd_ff=13.494, uv_per_e=9.2839, chain_gain=0.97759, vo_op_reset_v=0.58103, vo_tran_reset_v=0.58103, vo_op_signal_v=0.92976, vo_tran_signal_v=0.92976, vo_op_transfer_v=0.90274, vo_tran_transfer_v=0.90274, servo_reset_pa=11.205, servo_signal_pa=46.079, servo_transfer_pa=42.172, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+12, sweep_top_reset_release_hz=1e+16, row_noise_e=20.248, row_noise_vref_e=0.41611, row_noise_vbot_e=9.7161, row_noise_vdd_e=17.76, ground_e_per_nv=11.384, vo_per_vdd_reset_10khz_db=-36.716 and 3 more
noise ff_cold_highrc: read_noise_e=131.26, noise_ota_cds_e=114.93, noise_photodiode_e=61.584, noise_buffer_e=15.09, noise_frozen_e=29.43, noise_reset_sample_e=92.248, noise_signal_sample_e=92.058, cf_ff=23.603, cpd_ff=18.738, uv_per_e=6.788, chain_gain=0.98054, vo_op_reset_v=0.641, vo_tran_reset_v=0.641, vo_op_signal_v=0.89575, vo_tran_signal_v=0.89575, vo_op_transfer_v=0.87475, vo_tran_transfer_v=0.87475, servo_reset_pa=9.6069, servo_signal_pa=35.083, servo_transfer_pa=31.969, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+12, sweep_top_read_hz=1e+13, sweep_top_reset_release_hz=1e+16, row_noise_e=19.559, row_noise_vref_e=0.42747, row_noise_vbot_e=13.613, row_noise_vdd_e=14.038, ground_e_per_nv=15.43, vo_per_vdd_reset_10khz_db=-41.738 and 3 more
noise ff_hot_highrc: read_noise_e=173.24, noise_ota_cds_e=152.24, noise_photodiode_e=78.347, noise_buffer_e=26.439, noise_frozen_e=34.819, noise_reset_sample_e=121.28, noise_signal_sample_e=121.27, cf_ff=23.633, cpd_ff=18.733, uv_per_e=6.7794, chain_gain=0.97859, vo_op_reset_v=0.63472, vo_tran_reset_v=0.63472, vo_op_signal_v=0.88963, vo_tran_signal_v=0.88963, vo_op_transfer_v=0.86718, vo_tran_transfer_v=0.86718, servo_reset_pa=16.32, servo_signal_pa=41.812, servo_transfer_pa=38.746, sweep_top_samples_hz=1e+12, sweep_top_photodiode_hz=1e+14, sweep_top_read_hz=1e+12, sweep_top_reset_release_hz=1e+16, row_noise_e=22.584, row_noise_vref_e=0.38451, row_noise_vbot_e=13.558, row_noise_vdd_e=18.058, ground_e_per_nv=12.86, vo_per_vdd_reset_10khz_db=-42.88 and 3 more
row read_noise, met on the schematic: 173.244 e- (at most 250) at ff_hot_highrc; 7 values from 108.63 to 173.24
row read_noise_stretch, missed on the schematic: 173.244 e- (at most 150) at ff_hot_highrc; 7 values from 108.63 to 173.24, 2 outside
row row_noise, met on the schematic: 22.5844 e- (at most 25) at ff_hot_highrc; 7 values from 18.111 to 22.584
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/noise/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml supply --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/supply -j 6
supply ss_cold_lowcap: supply_up_v_per_v=0.0054747, supply_down_v_per_v=0.0056635, supply_rejection_v_per_v=0.0056635
supply ss_cold_hv: supply_up_v_per_v=0.0056263, supply_down_v_per_v=0.0041137, supply_rejection_v_per_v=0.0056263
supply ff_hot_lv: supply_up_v_per_v=-0.022476, supply_down_v_per_v=-0.023086, supply_rejection_v_per_v=0.023086
supply ss_cold_lowrc: supply_up_v_per_v=0.0052366, supply_down_v_per_v=0.005552, supply_rejection_v_per_v=0.005552
supply ss_hot_lowrc: supply_up_v_per_v=-0.023886, supply_down_v_per_v=-0.024987, supply_rejection_v_per_v=0.024987
supply ff_cold_highrc: supply_up_v_per_v=0.002112, supply_down_v_per_v=0.0023299, supply_rejection_v_per_v=0.0023299
supply ff_hot_highrc: supply_up_v_per_v=-0.011918, supply_down_v_per_v=-0.012358, supply_rejection_v_per_v=0.012358
row supply_rejection, met on the schematic: 0.0249871 V/V (at most 0.05) at ss_hot_lowrc; 7 values from 0.0023299 to 0.024987
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/supply/spec
(exit status 0)
```

```
$ signoff sim benches/crossings/sim.toml crosstalk --corner ss_cold_lowcap,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc --samples 0 --out build/signoff/crossings/crosstalk -j 6
crosstalk ss_cold_lowcap: crosstalk_mv=-0.015832, crosstalk_reverse_mv=0.0032918, others_cds_fs_v=0.6748
crosstalk ss_cold_hv: crosstalk_mv=-0.015258, crosstalk_reverse_mv=0.0014098, others_cds_fs_v=0.49614
crosstalk ff_hot_lv: crosstalk_mv=-0.010666, crosstalk_reverse_mv=0.0064228, others_cds_fs_v=0.67524
crosstalk ss_cold_lowrc: crosstalk_mv=-0.015924, crosstalk_reverse_mv=0.0032139, others_cds_fs_v=0.67479
crosstalk ss_hot_lowrc: crosstalk_mv=-0.013022, crosstalk_reverse_mv=0.00078902, others_cds_fs_v=0.67588
crosstalk ff_cold_highrc: crosstalk_mv=-0.034288, crosstalk_reverse_mv=0.0055433, others_cds_fs_v=0.49705
crosstalk ff_hot_highrc: crosstalk_mv=-0.019226, crosstalk_reverse_mv=0.0056808, others_cds_fs_v=0.49601
row crosstalk, met on the schematic: -0.0342876 mV (at least -0.6, at most 0.6) at ff_cold_highrc; 7 values from -0.034288 to -0.010666
Not a sign-off. Schematic of lepca_cds, lepca_buffer; runs in build/signoff/crossings/crosstalk/spec
(exit status 0)
```
