# Benches at the crossed corners

Written by scripts/crossed.tcl (`make crossed`). Each section is what the command named in
it printed, failures included. The core is the extracted layout; the bias and the phase
generator are schematics.

## tgate

`signoff sim crossed/bohrix_crossed.toml tgate -j 2 --samples 0` ran on commit fdb1f2a, 2026-12-22 for 0 minutes and exited
with status 0.

```
tgate ss_1v62_105c: drop_max=0.00094715, ron_max_ohm=947.15
tgate ff_1v62_105c: drop_max=0.00061769, ron_max_ohm=617.69
tgate ff_1v98_m40c: drop_max=0.00025192, ron_max_ohm=251.92
tgate ss_low_rc: drop_max=0.0017615, ron_max_ohm=1761.5
tgate ff_high_rc: drop_max=0.00029341, ron_max_ohm=293.41
tgate tt_high_rc: drop_max=0.00059272, ron_max_ohm=592.72
tgate tt_low_rc: drop_max=0.00059272, ron_max_ohm=592.72
tgate sf: drop_max=0.00065965, ron_max_ohm=659.65
tgate fs: drop_max=0.00055955, ron_max_ohm=559.55
row input_switch, met on the schematic: 1761.55 (at most 2000) at ss_low_rc; 9 values from 251.92 to 1761.5
Not a sign-off. Schematic of bohrix_tgate; runs in build/signoff/crossed/tgate/spec
```

## comparator

`signoff sim crossed/bohrix_crossed.toml comparator -j 2 --samples 0` ran on commit fdb1f2a, 2026-12-22 for 1 minutes and exited
with status 0.

```
comparator ss_1v62_105c: vsupply=1.62, tcycle=2.3579e-07, tclock=3.5743e-07..3.5744e-07, tvalid=3.5861e-07..3.6e-07, voutp=-4.1909e-07..1.62, voutn=-6.9132e-07..1.62, ttrk=3.5706e-07..3.5706e-07, ttrkb=3.5699e-07..3.5699e-07, offset_mv=0.014648, decision_ns=1.7423, trk_to_cmpclk_ns=0.3753, trkb_to_cmpclk_ns=0.4447
comparator ff_1v62_105c: vsupply=1.62, tcycle=2.3579e-07, tclock=3.5649e-07..3.565e-07, tvalid=3.5734e-07..3.5804e-07, voutp=3.5847e-08..1.62, voutn=1.1018e-06..1.62, ttrk=3.5622e-07..3.5623e-07, ttrkb=3.5618e-07..3.5618e-07, offset_mv=-0.014648, decision_ns=1.2637, trk_to_cmpclk_ns=0.2708, trkb_to_cmpclk_ns=0.3163
comparator ff_1v98_m40c: vsupply=1.98, tcycle=2.3579e-07, tclock=3.5548e-07..3.5548e-07, tvalid=3.5611e-07..3.5693e-07, voutp=-6.8142e-07..1.98, voutn=-6.1113e-08..1.98, ttrk=3.5528e-07..3.5528e-07, ttrkb=3.5525e-07..3.5525e-07, offset_mv=-0.014648, decision_ns=0.8787, trk_to_cmpclk_ns=0.1971, trkb_to_cmpclk_ns=0.2266
comparator ss_low_rc: vsupply=1.62, tcycle=2.3579e-07, tclock=3.5752e-07..3.5755e-07, tvalid=3.588e-07..3.684e-07, voutp=2.293e-06..1.62, voutn=-3.9398e-06..1.6202, ttrk=3.571e-07..3.571e-07, ttrkb=3.5704e-07..3.5704e-07, offset_mv=0.014648, decision_ns=2.0177, trk_to_cmpclk_ns=0.4178, trkb_to_cmpclk_ns=0.4826
comparator ff_high_rc: vsupply=1.98, tcycle=2.3579e-07..2.3579e-07, tclock=3.5578e-07..3.5578e-07, tvalid=3.5645e-07..3.5719e-07, voutp=1.1187e-06..1.98, voutn=-3.2535e-08..1.98, ttrk=3.5557e-07, ttrkb=3.5554e-07, offset_mv=0.014648, decision_ns=0.8757, trk_to_cmpclk_ns=0.2011, trkb_to_cmpclk_ns=0.2365
comparator tt_high_rc: vsupply=1.8, tcycle=2.3579e-07, tclock=3.5629e-07..3.563e-07, tvalid=3.5712e-07..3.5819e-07, voutp=-1.605e-06..1.8, voutn=-7.6903e-07..1.8, ttrk=3.5602e-07..3.5603e-07, ttrkb=3.5598e-07..3.5598e-07, offset_mv=-0.014648, decision_ns=1.2224, trk_to_cmpclk_ns=0.2705, trkb_to_cmpclk_ns=0.3152
comparator tt_low_rc: vsupply=1.8, tcycle=2.3579e-07, tclock=3.5629e-07..3.563e-07, tvalid=3.5714e-07..3.5817e-07, voutp=-7.1788e-07..1.8, voutn=2.2702e-07..1.8, ttrk=3.5602e-07..3.5602e-07, ttrkb=3.5598e-07..3.5598e-07, offset_mv=-0.014648, decision_ns=1.2342, trk_to_cmpclk_ns=0.2705, trkb_to_cmpclk_ns=0.3153
comparator sf: vsupply=1.8, tcycle=2.3579e-07, tclock=3.5646e-07..3.5649e-07, tvalid=3.573e-07..3.5852e-07, voutp=-6.6973e-06..1.8, voutn=-2.6266e-06..1.8, ttrk=3.5617e-07..3.5617e-07, ttrkb=3.5613e-07, offset_mv=0.014648, decision_ns=1.2605, trk_to_cmpclk_ns=0.292, trkb_to_cmpclk_ns=0.3319
comparator fs: vsupply=1.8, tcycle=2.3579e-07, tclock=3.5616e-07..3.5616e-07, tvalid=3.5704e-07..3.5781e-07, voutp=-1.6084e-06..1.8, voutn=3.6747e-08..1.8, ttrk=3.5591e-07..3.5591e-07, ttrkb=3.5586e-07..3.5586e-07, offset_mv=-0.014648, decision_ns=1.2334, trk_to_cmpclk_ns=0.2569, trkb_to_cmpclk_ns=0.3069
row comparator_offset, met on the schematic: 0.0146484 (at least -15, at most 15) at ss_1v62_105c; 9 values from -0.014648 to 0.014648
row comparator_decision, met on the schematic: 2.0177 (at most 5) at ss_low_rc; 9 values from 0.8757 to 2.0177
Not a sign-off. Schematic of bohrix_phases, bohrix_comparator; runs in build/signoff/crossed/comparator/spec
```

## loop

`signoff sim crossed/bohrix_crossed.toml loop -j 2 --samples 0` ran on commit fdb1f2a, 2026-12-22 for 1 minutes and exited
with status 0.

```
loop ss_1v62_105c: ugf_dm=3.0565e+07, ugf_cm=2.7259e+06, tdm_lf=62.809, tcm_lf=27.737, gain_mid=66.313, gain_hi=59.221, gain_lo=59.221, pm_dm_ph=-90.988, pm_cm_ph=-89.14, phase_margin_deg=89.012, cm_phase_margin_deg=90.86, ugf_mhz=30.565, cm_ugf_mhz=2.7259, gain_mid_db=66.314, gain_hi_db=59.221, gain_lo_db=59.221, ugf_b1=2.8235e+06, ugf_b2=2.7724e+06, ugf_b0=4.3559e+06, ph_b1=-87.281, ph_b2=-87.112, ph_b0=-90.05, vcmi_phase_margin_deg=89.95, vcmi_ugf_mhz=4.3559
loop ff_1v62_105c: ugf_dm=2.8334e+07, ugf_cm=2.7829e+06, tdm_lf=61.115, tcm_lf=28.883, gain_mid=64.663, gain_hi=56.292, gain_lo=56.292, pm_dm_ph=-94.95, pm_cm_ph=-89.941, phase_margin_deg=85.05, cm_phase_margin_deg=90.059, ugf_mhz=28.334, cm_ugf_mhz=2.7829, gain_mid_db=64.663, gain_hi_db=56.292, gain_lo_db=56.292, ugf_b1=2.1862e+06, ugf_b2=2.1468e+06, ugf_b0=3.3862e+06, ph_b1=-88.393, ph_b2=-88.323, ph_b0=-89.648, vcmi_phase_margin_deg=90.353, vcmi_ugf_mhz=3.3862
loop ff_1v98_m40c: ugf_dm=3.835e+07, ugf_cm=3.5738e+06, tdm_lf=65.22, tcm_lf=31.179, gain_mid=68.518, gain_hi=67.848, gain_lo=67.848, pm_dm_ph=-98.249, pm_cm_ph=-91.32, phase_margin_deg=81.751, cm_phase_margin_deg=88.68, ugf_mhz=38.35, cm_ugf_mhz=3.5738, gain_mid_db=68.519, gain_hi_db=67.848, gain_lo_db=67.848, ugf_b1=3.2239e+06, ugf_b2=3.1642e+06, ugf_b0=4.9923e+06, ph_b1=-88.968, ph_b2=-88.916, ph_b0=-89.995, vcmi_phase_margin_deg=90.005, vcmi_ugf_mhz=4.9923
loop ss_low_rc: ugf_dm=4.0662e+07, ugf_cm=2.9525e+06, tdm_lf=65.708, tcm_lf=25.693, gain_mid=68.963, gain_hi=67.175, gain_lo=67.175, pm_dm_ph=-88.914, pm_cm_ph=-88.832, phase_margin_deg=91.086, cm_phase_margin_deg=91.168, ugf_mhz=40.662, cm_ugf_mhz=2.9525, gain_mid_db=68.963, gain_hi_db=67.175, gain_lo_db=67.175, ugf_b1=4.3458e+06, ugf_b2=4.2634e+06, ugf_b0=6.9774e+06, ph_b1=-86.75, ph_b2=-86.538, ph_b0=-90.354, vcmi_phase_margin_deg=89.646, vcmi_ugf_mhz=6.9774
loop ff_high_rc: ugf_dm=2.851e+07, ugf_cm=2.6257e+06, tdm_lf=62.137, tcm_lf=30.267, gain_mid=65.727, gain_hi=64.139, gain_lo=64.139, pm_dm_ph=-98.554, pm_cm_ph=-90.834, phase_margin_deg=81.446, cm_phase_margin_deg=89.166, ugf_mhz=28.51, cm_ugf_mhz=2.6257, gain_mid_db=65.727, gain_hi_db=64.139, gain_lo_db=64.139, ugf_b1=1.8045e+06, ugf_b2=1.7739e+06, ugf_b0=2.6932e+06, ph_b1=-88.771, ph_b2=-88.73, ph_b0=-89.539, vcmi_phase_margin_deg=90.461, vcmi_ugf_mhz=2.6932
loop tt_high_rc: ugf_dm=3.3762e+07, ugf_cm=3.3207e+06, tdm_lf=64.574, tcm_lf=30.349, gain_mid=67.963, gain_hi=66.509, gain_lo=66.509, pm_dm_ph=-95.745, pm_cm_ph=-90.975, phase_margin_deg=84.255, cm_phase_margin_deg=89.025, ugf_mhz=33.763, cm_ugf_mhz=3.3207, gain_mid_db=67.963, gain_hi_db=66.509, gain_lo_db=66.509, ugf_b1=2.3457e+06, ugf_b2=2.3055e+06, ugf_b0=3.499e+06, ph_b1=-88.735, ph_b2=-88.678, ph_b0=-89.749, vcmi_phase_margin_deg=90.251, vcmi_ugf_mhz=3.499
loop tt_low_rc: ugf_dm=3.4129e+07, ugf_cm=3.11e+06, tdm_lf=64.574, tcm_lf=29.67, gain_mid=67.963, gain_hi=66.509, gain_lo=66.509, pm_dm_ph=-95.714, pm_cm_ph=-90.195, phase_margin_deg=84.286, cm_phase_margin_deg=89.805, ugf_mhz=34.129, cm_ugf_mhz=3.11, gain_mid_db=67.963, gain_hi_db=66.509, gain_lo_db=66.509, ugf_b1=3.6728e+06, ugf_b2=3.6006e+06, ugf_b0=5.9312e+06, ph_b1=-88.401, ph_b2=-88.303, ph_b0=-90.234, vcmi_phase_margin_deg=89.766, vcmi_ugf_mhz=5.9312
loop sf: ugf_dm=3.5304e+07, ugf_cm=3.1816e+06, tdm_lf=65.218, tcm_lf=28.825, gain_mid=68.582, gain_hi=67.231, gain_lo=67.231, pm_dm_ph=-96.58, pm_cm_ph=-90.594, phase_margin_deg=83.42, cm_phase_margin_deg=89.406, ugf_mhz=35.304, cm_ugf_mhz=3.1816, gain_mid_db=68.582, gain_hi_db=67.231, gain_lo_db=67.231, ugf_b1=2.7686e+06, ugf_b2=2.7182e+06, ugf_b0=4.2867e+06, ph_b1=-88.777, ph_b2=-88.713, ph_b0=-89.967, vcmi_phase_margin_deg=90.033, vcmi_ugf_mhz=4.2867
loop fs: ugf_dm=3.2643e+07, ugf_cm=3.2126e+06, tdm_lf=63.815, tcm_lf=30.961, gain_mid=67.249, gain_hi=65.666, gain_lo=65.666, pm_dm_ph=-94.838, pm_cm_ph=-90.437, phase_margin_deg=85.162, cm_phase_margin_deg=89.563, ugf_mhz=32.643, cm_ugf_mhz=3.2126, gain_mid_db=67.249, gain_hi_db=65.666, gain_lo_db=65.666, ugf_b1=2.9469e+06, ugf_b2=2.8926e+06, ugf_b0=4.5608e+06, ph_b1=-88.354, ph_b2=-88.268, ph_b0=-89.878, vcmi_phase_margin_deg=90.122, vcmi_ugf_mhz=4.5608
row loop_stability, met on the schematic: 81.4458 (at least 60) at ff_high_rc; 9 values from 81.446 to 91.086
row cm_stability, met on the schematic: 88.6799 (at least 45) at ff_1v98_m40c; 9 values from 88.68 to 91.168
row vcmi_stability, met on the schematic: 89.6456 (at least 45) at ss_low_rc; 9 values from 89.646 to 90.461
Not a sign-off. Schematic of bohrix_ota, bohrix_bias; runs in build/signoff/crossed/loop/spec
```

## startup

`signoff sim crossed/bohrix_crossed.toml startup -j 2 --samples 0` ran on commit fdb1f2a, 2026-12-22 for 1 minutes and exited
with status 0.

```
startup ss_1v62_105c: ugf_ref=6.1143e+05, tref_lf=10.037, ph_ref=-76.951, bias_phase_margin_deg=103.05, bias_ugf_mhz=0.61143, bias_loop_gain_db=10.037, iota_a_end=-1.1158e-05, iota_b_end=-1.1158e-05, vcmi_end=0.5703, vcmi_b_end=0.57018, idd_active=-4.4727e-05, idd_down=-3.2645e-09, ta1=1.6767e-06, ta2=9.6755e-06, tv1=1.9924e-06, tv2=9.9923e-06, tb=1.4898e-06, iota_ua=11.158, vcmi_v=0.5703, vcmi_load_mv=0.1211, idd_ua=44.727, pd_ua=0.0032645, start_wake_us=0.67616, start_ramp_us=0.38979, start_us=0.67616, vcmi_settle_us=0.99189
startup ff_1v62_105c: ugf_ref=1.6893e+06, tref_lf=29.67, ph_ref=-105.86, bias_phase_margin_deg=74.136, bias_ugf_mhz=1.6893, bias_loop_gain_db=29.67, iota_a_end=-8.5085e-06, iota_b_end=-8.5085e-06, vcmi_end=0.455, vcmi_b_end=0.45479, idd_active=-3.3116e-05, idd_down=-8.7825e-08, ta1=1.3681e-06, ta2=9.3711e-06, tv1=1.7571e-06, tv2=9.7569e-06, tb=1.2728e-06, iota_ua=8.5085, vcmi_v=0.45499, vcmi_load_mv=0.2091, idd_ua=33.116, pd_ua=0.087825, start_wake_us=0.37057, start_ramp_us=0.17278, start_us=0.37057, vcmi_settle_us=0.75658
startup ff_1v98_m40c: ugf_ref=3.0653e+06, tref_lf=36.569, ph_ref=-113.68, bias_phase_margin_deg=66.316, bias_ugf_mhz=3.0653, bias_loop_gain_db=36.569, iota_a_end=-8.9775e-06, iota_b_end=-8.9775e-06, vcmi_end=0.45036, vcmi_b_end=0.45025, idd_active=-3.5366e-05, idd_down=2.8835e-11, ta1=1.3402e-06, ta2=9.3347e-06, tv1=1.5269e-06, tv2=9.5217e-06, tb=1.1788e-06, iota_ua=8.9775, vcmi_v=0.45036, vcmi_load_mv=0.1088, idd_ua=35.366, pd_ua=-2.8835e-05, start_wake_us=0.33968, start_ramp_us=0.078754, start_us=0.33968, vcmi_settle_us=0.52636
startup ss_low_rc: ugf_ref=2.9325e+06, tref_lf=22.705, ph_ref=-103.25, bias_phase_margin_deg=76.754, bias_ugf_mhz=2.9325, bias_loop_gain_db=22.706, iota_a_end=-1.247e-05, iota_b_end=-1.247e-05, vcmi_end=0.54312, vcmi_b_end=0.54308, idd_active=-4.9742e-05, idd_down=9.6011e-11, ta1=1.2805e-06, ta2=9.2809e-06, tv1=1.5218e-06, tv2=9.5217e-06, tb=1.1803e-06, iota_ua=12.47, vcmi_v=0.54312, vcmi_load_mv=0.0417, idd_ua=49.742, pd_ua=-9.6011e-05, start_wake_us=0.2804, start_ramp_us=0.080306, start_us=0.2804, vcmi_settle_us=0.5213
startup ff_high_rc: ugf_ref=1.5381e+06, tref_lf=34.277, ph_ref=-106.87, bias_phase_margin_deg=73.131, bias_ugf_mhz=1.5381, bias_loop_gain_db=34.277, iota_a_end=-7.2241e-06, iota_b_end=-7.2241e-06, vcmi_end=0.43346, vcmi_b_end=0.43315, idd_active=-2.8107e-05, idd_down=-1.4179e-07, ta1=1.3771e-06, ta2=9.3771e-06, tv1=1.7571e-06, tv2=9.757e-06, tb=1.2902e-06, iota_ua=7.2241, vcmi_v=0.43346, vcmi_load_mv=0.3126, idd_ua=28.107, pd_ua=0.14179, start_wake_us=0.37658, start_ramp_us=0.19015, start_us=0.37658, vcmi_settle_us=0.75661
startup tt_high_rc: ugf_ref=1.9066e+06, tref_lf=32.751, ph_ref=-106.44, bias_phase_margin_deg=73.562, bias_ugf_mhz=1.9066, bias_loop_gain_db=32.751, iota_a_end=-8.1279e-06, iota_b_end=-8.1279e-06, vcmi_end=0.473, vcmi_b_end=0.47282, idd_active=-3.2534e-05, idd_down=-2.9481e-10, ta1=1.3743e-06, ta2=9.3757e-06, tv1=1.7571e-06, tv2=9.7569e-06, tb=1.2497e-06, iota_ua=8.1279, vcmi_v=0.473, vcmi_load_mv=0.1836, idd_ua=32.533, pd_ua=0.00029481, start_wake_us=0.37524, start_ramp_us=0.14967, start_us=0.37524, vcmi_settle_us=0.75658
startup tt_low_rc: ugf_ref=2.6552e+06, tref_lf=29.881, ph_ref=-108.12, bias_phase_margin_deg=71.88, bias_ugf_mhz=2.6552, bias_loop_gain_db=29.881, iota_a_end=-1.187e-05, iota_b_end=-1.187e-05, vcmi_end=0.52391, vcmi_b_end=0.52384, idd_active=-4.7899e-05, idd_down=-2.7654e-10, ta1=1.2493e-06, ta2=9.2492e-06, tv1=1.5218e-06, tv2=9.5217e-06, tb=1.1988e-06, iota_ua=11.87, vcmi_v=0.52391, vcmi_load_mv=0.072, idd_ua=47.899, pd_ua=0.00027654, start_wake_us=0.24881, start_ramp_us=0.098771, start_us=0.24881, vcmi_settle_us=0.52128
startup sf: ugf_ref=2.2039e+06, tref_lf=32.107, ph_ref=-106.58, bias_phase_margin_deg=73.423, bias_ugf_mhz=2.2039, bias_loop_gain_db=32.107, iota_a_end=-8.9351e-06, iota_b_end=-8.9351e-06, vcmi_end=0.46503, vcmi_b_end=0.46489, idd_active=-3.6024e-05, idd_down=5.4732e-11, ta1=1.3054e-06, ta2=9.303e-06, tv1=1.6394e-06, tv2=9.6393e-06, tb=1.2255e-06, iota_ua=8.9351, vcmi_v=0.46503, vcmi_load_mv=0.1439, idd_ua=36.024, pd_ua=-5.4732e-05, start_wake_us=0.30492, start_ramp_us=0.12546, start_us=0.30492, vcmi_settle_us=0.6389
startup fs: ugf_ref=2.2404e+06, tref_lf=30.434, ph_ref=-108.21, bias_phase_margin_deg=71.794, bias_ugf_mhz=2.2404, bias_loop_gain_db=30.433, iota_a_end=-1.028e-05, iota_b_end=-1.028e-05, vcmi_end=0.52334, vcmi_b_end=0.52323, idd_active=-4.1189e-05, idd_down=-4.6593e-09, ta1=1.3137e-06, ta2=9.3132e-06, tv1=1.6394e-06, tv2=9.6393e-06, tb=1.2226e-06, iota_ua=10.28, vcmi_v=0.52334, vcmi_load_mv=0.111, idd_ua=41.189, pd_ua=0.0046593, start_wake_us=0.31323, start_ramp_us=0.12263, start_us=0.31323, vcmi_settle_us=0.6389
row bias_loop_stability, met on the schematic: 66.316 (at least 45) at ff_1v98_m40c; 9 values from 66.316 to 103.05
row bias_startup, met on the schematic: 0.676164 (at most 1) at ss_1v62_105c; 9 values from 0.24881 to 0.67616
Not a sign-off. Schematic of bohrix_bias, bohrix_tgate; runs in build/signoff/crossed/startup/spec
```

## standby

`signoff sim crossed/bohrix_crossed.toml standby -j 2 --samples 0` ran on commit fdb1f2a, 2026-12-22 for 1 minutes and exited
with status 0.

```
standby ss_1v62_105c: i_avdd=-8.6617e-07, i_vrefp=-4.1427e-11, i_vrefn=-3.8616e-11, i_vcm=-9.7716e-10, pd_current_ua=0.86723
standby ff_1v62_105c: i_avdd=-9.7416e-07, i_vrefp=-1.0154e-10, i_vrefn=-3.8599e-11, i_vcm=-1.259e-09, pd_current_ua=0.97556
standby ff_1v98_m40c: i_avdd=-1.0507e-06, i_vrefp=-8.4041e-13, i_vrefn=1.5598e-12, i_vcm=5.719e-12, pd_current_ua=1.0507
standby ss_low_rc: i_avdd=-8.494e-07, i_vrefp=-1.5604e-12, i_vrefn=8.3978e-13, i_vcm=-1.3029e-11, pd_current_ua=0.84941
standby ff_high_rc: i_avdd=-1.2725e-06, i_vrefp=-4.0298e-11, i_vrefn=-3.789e-11, i_vcm=-1.301e-09, pd_current_ua=1.2738
standby tt_high_rc: i_avdd=-9.5404e-07, i_vrefp=-1.2173e-12, i_vrefn=1.1828e-12, i_vcm=-1.1009e-11, pd_current_ua=0.95406
standby tt_low_rc: i_avdd=-9.5404e-07, i_vrefp=-1.2174e-12, i_vrefn=1.1828e-12, i_vcm=-1.1021e-11, pd_current_ua=0.95406
standby sf: i_avdd=-9.5131e-07, i_vrefp=-1.2174e-12, i_vrefn=1.1828e-12, i_vcm=-1.8641e-11, pd_current_ua=0.95133
standby fs: i_avdd=-9.6198e-07, i_vrefp=-1.2178e-12, i_vrefn=1.1828e-12, i_vcm=-7.2928e-12, pd_current_ua=0.96199
row standby_current, met on the schematic: 1.27383 (at most 5) at ff_high_rc; 9 values from 0.84941 to 1.2738
Not a sign-off. Schematic of bohrix_bias, bohrix_phases; runs in build/signoff/crossed/standby/spec
```

## residue

`signoff sim crossed/bohrix_crossed.toml residue -j 2 --samples 0` ran on commit 1d8b005, 2026-12-22 for 16 minutes and exited
with status 1.

```
residue ss_1v62_105c: vsupply=1.62, tcap=3.5316e-06..1.1296e-05, pinp=0.625..1.175, pinn=0.62499..1.175, vsp=0.625..1.175, vsn=0.62498..1.175, vhp=0.60886..1.1637, vhn=0.61392..1.1582, vrp=0.64334..1.1486, vrn=0.6439..1.1504, vep=0.64766..1.1513, ven=0.64681..1.1544, vcomp=5.2958e-08..1.62, gain=1.8948, gain_bit0=1.8946, chord_mismatch_pct=-0.0099, bend_mv=0.2961, bend_signed_mv=0.2961, hold_gain=0.9992, wrong_decisions=0, settle_mv=2.173
residue ff_1v62_105c: vsupply=1.62, tcap=3.5311e-06..1.1296e-05, pinp=0.62511..1.1751, pinn=0.62509..1.1751, vsp=0.62512..1.1751, vsn=0.6251..1.1752, vhp=0.63947..1.1962, vhn=0.64646..1.1887, vrp=0.67842..1.1837, vrn=0.67585..1.1848, vep=0.68266..1.1857, ven=0.6777..1.1883, vcomp=3.3537e-08..1.62, gain=1.8921, gain_bit0=1.8918, chord_mismatch_pct=-0.0204, bend_mv=0.1875, bend_signed_mv=0.1875, hold_gain=0.99901, wrong_decisions=0, settle_mv=3.469
residue ff_1v98_m40c: vsupply=1.98, tcap=3.5307e-06..1.1295e-05, pinp=0.6251..1.1751, pinn=0.62509..1.1751, vsp=0.62511..1.1751, vsn=0.6251..1.1751, vhp=0.65563..1.2095, vhn=0.65942..1.2048, vrp=0.68327..1.1892, vrn=0.68396..1.1903, vep=0.68639..1.1919, ven=0.68623..1.1934, vcomp=1.9652e-08..1.98, gain=1.8974, gain_bit0=1.8973, chord_mismatch_pct=-0.0041, bend_mv=0.2405, bend_signed_mv=-0.2405, hold_gain=0.9993, wrong_decisions=0, settle_mv=1.186
residue ss_low_rc: vsupply=1.62, tcap=3.5317e-06..1.1296e-05, pinp=0.6249..1.1749, pinn=0.62489..1.1749, vsp=0.62489..1.1748, vsn=0.62487..1.1748, vhp=0.56673..1.1195, vhn=0.56965..1.1163, vrp=0.60007..1.1046, vrn=0.6005..1.1059, vep=0.60472..1.1094, ven=0.60495..1.111, vcomp=-1.2996e-07..1.62, gain=1.8976, gain_bit0=1.8982, chord_mismatch_pct=0.0341, bend_mv=0.2996, bend_signed_mv=-0.2996, hold_gain=0.99957, wrong_decisions=0, settle_mv=0.725
residue ff_high_rc: vsupply=1.98, tcap=3.5308e-06..1.1296e-05, pinp=0.62525..1.1752, pinn=0.62522..1.1752, vsp=0.62528..1.1753, vsn=0.62525..1.1753, vhp=0.68661..1.2445, vhn=0.69458..1.2358, vrp=0.71778..1.2237, vrn=0.71292..1.2246, vep=0.72237..1.2248, ven=0.7141..1.2277, vcomp=5.6272e-08..1.98, gain=1.8892, gain_bit0=1.8885, chord_mismatch_pct=-0.0393, bend_mv=0.6193, bend_signed_mv=-0.6193, hold_gain=0.9991, wrong_decisions=0, settle_mv=5.513
residue tt_high_rc: vsupply=1.8, tcap=3.5311e-06..1.1296e-05, pinp=0.62508..1.1751, pinn=0.62507..1.1751, vsp=0.62509..1.1751, vsn=0.62508..1.1751, vhp=0.63888..1.1931, vhn=0.64314..1.1883, vrp=0.6675..1.1735, vrn=0.66746..1.1745, vep=0.67212..1.176, ven=0.67..1.1782, vcomp=6.6495e-09..1.8, gain=1.896, gain_bit0=1.8957, chord_mismatch_pct=-0.0141, bend_mv=0.1878, bend_signed_mv=0.1878, hold_gain=0.99939, wrong_decisions=0, settle_mv=2.891
residue tt_low_rc: vsupply=1.8, tcap=3.5311e-06..1.1296e-05, pinp=0.62504..1.175, pinn=0.62503..1.175, vsp=0.62504..1.175, vsn=0.62503..1.1751, vhp=0.62824..1.1829, vhn=0.63285..1.1775, vrp=0.66286..1.1675, vrn=0.66216..1.1686, vep=0.6664..1.1704, ven=0.66502..1.1723, vcomp=3.1804e-08..1.8, gain=1.8971, gain_bit0=1.8971, chord_mismatch_pct=-0.0014, bend_mv=0.0951, bend_signed_mv=0.0951, hold_gain=0.99934, wrong_decisions=0, settle_mv=0.873
residue sf: vsupply=1.8, tcap=3.5311e-06..1.1296e-05, pinp=0.62505..1.175, pinn=0.62504..1.175, vsp=0.62505..1.1751, vsn=0.62504..1.1751, vhp=0.63009..1.1845, vhn=0.63452..1.1794, vrp=0.65987..1.1653, vrn=0.65927..1.1665, vep=0.66413..1.1685, ven=0.66223..1.1705, vcomp=2.5017e-08..1.8, gain=1.8974, gain_bit0=1.8973, chord_mismatch_pct=-0.0055, bend_mv=0.1819, bend_signed_mv=-0.1819, hold_gain=0.99935, wrong_decisions=0, settle_mv=1.66
residue fs: vsupply=1.8, tcap=3.5311e-06..1.1296e-05, pinp=0.62508..1.1751, pinn=0.62507..1.1751, vsp=0.62509..1.1751, vsn=0.62508..1.1751, vhp=0.63956..1.1938, vhn=0.64374..1.1889, vrp=0.67295..1.1782, vrn=0.67292..1.1795, vep=0.67624..1.1808, ven=0.67524..1.1826, vcomp=2.8218e-08..1.8, gain=1.8972, gain_bit0=1.8972, chord_mismatch_pct=-0.0002, bend_mv=0.1709, bend_signed_mv=0.1709, hold_gain=0.99938, wrong_decisions=0, settle_mv=1.309
row core_residue_gain, met on the schematic: 1.889235 (at least 1.84, at most 1.96) at ff_high_rc; 9 values from 1.8892 to 1.8976
row residue_bend, missed on the schematic: 0.6193 (at most 0.6) at ff_high_rc; 9 values from 0.0951 to 0.6193, 1 outside
row residue_chords, met on the schematic: -0.0393 (at least -0.1, at most 0.1) at ff_high_rc; 9 values from -0.0393 to 0.0341
row residue_decisions, met on the schematic: 0 (at most 0) at ss_1v62_105c; 9 values from 0 to 0
Not a sign-off. Schematic of bohrix_bias, bohrix_phases; runs in build/signoff/crossed/residue/spec
child process exited abnormally
```

## convert

`signoff sim crossed/bohrix_crossed.toml convert --corner ss_1v62_105c --samples 0` ran on commit 1d8b005, 2026-12-22 for 14 minutes and exited
with status 0.

```
convert ss_1v62_105c: vdig=1.62, vana=1.62, tsf=5.7178e-05..6.5178e-05, tcap=5.7414e-05..6.5414e-05, pinp=0.90997..1.175, pinn=0.62497..0.88998, vsp=0.90995..1.1749, vsn=0.62496..0.88997, vrp=0.6429..1.1467, vrn=0.64346..1.1433, i_avdd=-0.00031624, i_vrefp=-6.5156e-07, i_vrefn=6.1996e-07, i_vcm=3.6588e-09, dc_error_lsb=0.9575, offset_lsb=-1.466, gain_error_pct=-0.2552, radix=1.8934, residue_gain=1.8937, radix_error_pct=-0.017, wake_error_lsb=0, wake_half_error_lsb=0, power_mw=0.5127
row dc_linearity, met on the schematic: 0.9575 (at most 3) at ss_1v62_105c
Not a sign-off. Schematic of bohrix_bias, bohrix_phases; runs in build/signoff/crossed/convert/spec
```
