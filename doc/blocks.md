# Block bench record

Made by `make blocks` (benches/run_blocks.py on benches/blocks.toml) on 2026-12-21, schematic netlists at each corner. Each line is the bench's own printout.

## tspc_div2

| Corner | Result |
|---|---|
| tt | ratio_low=2, duty_low_pct=49.968, current_low_ua=1.0457, ratio_high=2, duty_high_pct=50.113, current_high_ua=62.839, fmax_ghz=6.3, fmax_at_sweep_end=0, cpu_s=13.7 |
| ss_hot | ratio_low=2, duty_low_pct=49.97, current_low_ua=0.99485, ratio_high=2, duty_high_pct=50.19, current_high_ua=58.439, fmax_ghz=5.25, fmax_at_sweep_end=0, cpu_s=13.7 |
| ff_cold | ratio_low=2, duty_low_pct=49.989, current_low_ua=1.1297, ratio_high=2, duty_high_pct=50.023, current_high_ua=67.315, fmax_ghz=8.4, fmax_at_sweep_end=0, cpu_s=15.8 |
| ss_cold | ratio_low=2, duty_low_pct=49.98, current_low_ua=0.9823, ratio_high=2, duty_high_pct=50.244, current_high_ua=58.284, fmax_ghz=5.25, fmax_at_sweep_end=0, cpu_s=16.2 |

## tspc_div4

| Corner | Result |
|---|---|
| tt | ratio_low=4, duty_low_pct=49.85, current_low_ua=9.3256, ratio_high=4, duty_high_pct=49.854, current_high_ua=11.409, fmax_ghz=5.6, fmax_at_sweep_end=1, cpu_s=57.4 |
| ss_hot | ratio_low=4, duty_low_pct=49.83, current_low_ua=8.7619, ratio_high=4, duty_high_pct=49.837, current_high_ua=10.851, fmax_ghz=4.2, fmax_at_sweep_end=0, cpu_s=51.7 |
| ff_cold | ratio_low=4, duty_low_pct=49.905, current_low_ua=10.036, ratio_high=4, duty_high_pct=49.831, current_high_ua=12.31, fmax_ghz=5.6, fmax_at_sweep_end=1, cpu_s=45.8 |
| ss_cold | ratio_low=4, duty_low_pct=49.775, current_low_ua=8.6687, ratio_high=4, duty_high_pct=49.777, current_high_ua=10.901, fmax_ghz=5.6, fmax_at_sweep_end=1, cpu_s=46.9 |

## tspc_div6

| Corner | Result |
|---|---|
| tt | ratio_low=6, duty_low_pct=49.872, current_low_ua=77.754, ratio_high=6, duty_high_pct=49.836, current_high_ua=95.672, fmax_ghz=5.25, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=79.6 |
| ss_hot | ratio_low=6, duty_low_pct=49.806, current_low_ua=72.346, ratio_high=6, duty_high_pct=49.767, current_high_ua=89.009, fmax_ghz=3.675, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=65.2 |
| ff_cold | ratio_low=6, duty_low_pct=49.885, current_low_ua=83.941, ratio_high=6, duty_high_pct=49.869, current_high_ua=103.54, fmax_ghz=6.3, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=83.7 |
| ss_cold | ratio_low=6, duty_low_pct=49.811, current_low_ua=71.358, ratio_high=6, duty_high_pct=49.787, current_high_ua=87.935, fmax_ghz=3.675, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=62.7 |

## bias

| Corner | Result |
|---|---|
| tt | ib_cp_ua=10.01, ib_vco_ua=20.224, ib_div1_ua=19.949, ib_div2_ua=19.949, ib_c2c_fb_ua=19.949, ib_c2c_out_ua=19.949, ib_mux_ua=19.949, ib_win_ua=19.887, vmid_v=0.59811, vwin_hi_v=0.82382, vwin_lo_v=0.37382, vmid_hold_v=0.6007, vmid_hold_delta_mv=2.5873, r1_kohm=6.3645, icp_r1_v=0.38226, supply_ua=281.47, supply_hold_ua=482.07, power_uw=337.76, power_hold_uw=578.48, vmid_settle_from_zero_us=0.20797, vctrl_settle_from_zero_us=0.091395, vmid_settle_from_vdd_us=0.29648, vctrl_settle_from_vdd_us=0.18305, vmid_c1_final_v=0.6007, startup_fast_ramp_us=0.99003, startup_fast_ramp_half_vdd_v=0.82723, startup_slow_ramp_us=95.107, startup_slow_ramp_half_vdd_v=0.62692, cpu_s=15.2 |
| ss_hot | ib_cp_ua=8.4866, ib_vco_ua=18.173, ib_div1_ua=16.889, ib_div2_ua=16.889, ib_c2c_fb_ua=16.889, ib_c2c_out_ua=16.889, ib_mux_ua=16.889, ib_win_ua=23.765, vmid_v=0.56848, vwin_hi_v=0.7828, vwin_lo_v=0.3553, vmid_hold_v=0.56949, vmid_hold_delta_mv=1.0059, r1_kohm=7.1293, icp_r1_v=0.36302, supply_ua=256.67, supply_hold_ua=488.83, power_uw=292.6, power_hold_uw=557.26, vmid_settle_from_zero_us=0.33978, vctrl_settle_from_zero_us=0.17183, vmid_settle_from_vdd_us=0.40205, vctrl_settle_from_vdd_us=0.23156, vmid_c1_final_v=0.56949, startup_fast_ramp_us=1.0123, startup_fast_ramp_half_vdd_v=0.87588, startup_slow_ramp_us=95.105, startup_slow_ramp_half_vdd_v=0.63769, cpu_s=13.5 |
| ff_cold | ib_cp_ua=11.793, ib_vco_ua=23.125, ib_div1_ua=23.533, ib_div2_ua=23.533, ib_c2c_fb_ua=23.533, ib_c2c_out_ua=23.533, ib_mux_ua=23.533, ib_win_ua=18.484, vmid_v=0.6276, vwin_hi_v=0.86475, vwin_lo_v=0.39225, vmid_hold_v=0.63047, vmid_hold_delta_mv=2.8781, r1_kohm=5.6851, icp_r1_v=0.40227, supply_ua=318.59, supply_hold_ua=508.44, power_uw=401.42, power_hold_uw=640.63, vmid_settle_from_zero_us=0.11293, vctrl_settle_from_zero_us=0.035278, vmid_settle_from_vdd_us=0.20525, vctrl_settle_from_vdd_us=0.18612, vmid_c1_final_v=0.63048, startup_fast_ramp_us=0.98441, startup_fast_ramp_half_vdd_v=0.79788, startup_slow_ramp_us=95.097, startup_slow_ramp_half_vdd_v=0.64397, cpu_s=14.5 |
| ss_cold | ib_cp_ua=8.7105, ib_vco_ua=16.857, ib_div1_ua=17.351, ib_div2_ua=17.351, ib_c2c_fb_ua=17.351, ib_c2c_out_ua=17.351, ib_mux_ua=17.351, ib_win_ua=12.624, vmid_v=0.56889, vwin_hi_v=0.78305, vwin_lo_v=0.35556, vmid_hold_v=0.56871, vmid_hold_delta_mv=0.17613, r1_kohm=6.9319, icp_r1_v=0.36228, supply_ua=232.36, supply_hold_ua=338.08, power_uw=264.89, power_hold_uw=385.41, vmid_settle_from_zero_us=0.99057, vctrl_settle_from_zero_us=0.76437, vmid_settle_from_vdd_us=1.1403, vctrl_settle_from_vdd_us=0.94685, vmid_c1_final_v=0.56669, startup_fast_ramp_us=0.99613, startup_fast_ramp_half_vdd_v=0.89532, startup_slow_ramp_us=95.171, startup_slow_ramp_half_vdd_v=0.61306, cpu_s=13.8 |

## pfd_pump

| Corner | Result |
|---|---|
| tt | icp_up_low_ua=60.686, icp_dn_low_ua=60.086, mismatch_low_pct=0.99377, icp_up_mid_ua=60.673, icp_dn_mid_ua=60.36, mismatch_mid_pct=0.51666, icp_up_high_ua=60.585, icp_dn_high_ua=60.414, mismatch_high_pct=0.28219, mismatch_max_pct=0.99377, icp_up_trim000_ua=30.649, icp_dn_trim000_ua=30.738, icp_up_trim111_ua=99.276, icp_dn_trim111_ua=98.858, pump_off_na=27.814, r1_kohm=6.3645, r3_kohm=1.9995, hold_settle_c1_mv=0.095522, hold_settle_vctrl_mv=0.0093684, static_phase_vmid_ps=-3.1809, pfd_gain_zero=1.4411, pfd_gain_wide=1.4586, pfd_gain_min=1.4228, reset_pulse_ps=188.64, reset_pulse_350_ps=188.66, reset_pulse_283_ps=188.6, fd_fast_ref_ua=23.446, fd_fast_fb_ua=-23.326, static_phase_low_ps=-13.751, static_phase_high_ps=-14.466 and 3 more |
| ss_hot | icp_up_low_ua=60.89, icp_dn_low_ua=60.096, mismatch_low_pct=1.3127, icp_up_mid_ua=60.867, icp_dn_mid_ua=60.595, mismatch_mid_pct=0.44709, icp_up_high_ua=60.526, icp_dn_high_ua=60.664, mismatch_high_pct=-0.22735, mismatch_max_pct=1.3127, icp_up_trim000_ua=30.941, icp_dn_trim000_ua=31.136, icp_up_trim111_ua=98.013, icp_dn_trim111_ua=97.828, pump_off_na=351.83, r1_kohm=7.1294, r3_kohm=2.2294, hold_settle_c1_mv=2.2214, hold_settle_vctrl_mv=0.28524, static_phase_vmid_ps=-0.25937, pfd_gain_zero=1.1819, pfd_gain_wide=1.195, pfd_gain_min=1.1704, reset_pulse_ps=262.74, reset_pulse_350_ps=262.78, reset_pulse_283_ps=262.7, fd_fast_ref_ua=19.811, fd_fast_fb_ua=-19.9, static_phase_low_ps=-8.6948, static_phase_high_ps=-21.684 and 3 more |
| ff_cold | icp_up_low_ua=60.789, icp_dn_low_ua=60.151, mismatch_low_pct=1.0549, icp_up_mid_ua=60.776, icp_dn_mid_ua=60.432, mismatch_mid_pct=0.56733, icp_up_high_ua=60.712, icp_dn_high_ua=60.501, mismatch_high_pct=0.34856, mismatch_max_pct=1.0549, icp_up_trim000_ua=30.644, icp_dn_trim000_ua=30.717, icp_up_trim111_ua=100.09, icp_dn_trim111_ua=99.207, pump_off_na=3.0706, r1_kohm=5.6851, r3_kohm=1.7943, hold_settle_c1_mv=8.089e-05, hold_settle_vctrl_mv=3.772e-05, static_phase_vmid_ps=-6.4143, pfd_gain_zero=1.7262, pfd_gain_wide=1.7555, pfd_gain_min=1.692, reset_pulse_ps=139.69, reset_pulse_350_ps=139.69, reset_pulse_283_ps=139.67, fd_fast_ref_ua=27.749, fd_fast_fb_ua=-27.355, static_phase_low_ps=-14.338, static_phase_high_ps=-13.57 and 3 more |
| ss_cold | icp_up_low_ua=60.298, icp_dn_low_ua=59.845, mismatch_low_pct=0.75429, icp_up_mid_ua=60.29, icp_dn_mid_ua=60.023, mismatch_mid_pct=0.44379, icp_up_high_ua=60.22, icp_dn_high_ua=60.051, mismatch_high_pct=0.28192, mismatch_max_pct=0.75429, icp_up_trim000_ua=30.381, icp_dn_trim000_ua=30.53, icp_up_trim111_ua=99.401, icp_dn_trim111_ua=98.473, pump_off_na=0.13367, r1_kohm=6.932, r3_kohm=2.1765, hold_settle_c1_mv=36.75, hold_settle_vctrl_mv=15.958, static_phase_vmid_ps=14.555, pfd_gain_zero=1.1954, pfd_gain_wide=1.2129, pfd_gain_min=1.1812, reset_pulse_ps=255.44, reset_pulse_350_ps=255.5, reset_pulse_283_ps=255.4, fd_fast_ref_ua=20.366, fd_fast_fb_ua=-21.115, static_phase_low_ps=-0.84909, static_phase_high_ps=-1.867 and 3 more |

## vctrl_window

| Corner | Result |
|---|---|
| tt | vwin_hi_v=0.825, vwin_lo_v=0.375, threshold_hi_v=0.8247, threshold_lo_v=0.37414, threshold_hi_error_mv=-0.30317, threshold_lo_error_mv=-0.86009, hysteresis_hi_mv=2.8947, hysteresis_lo_mv=1.7631, delay_hi_ns=12.459, delay_lo_ns=10.974, cin_max_ff=2.9761, supply_ua=22.567, cpu_s=47.3 |
| ss_hot | vwin_hi_v=0.78376, vwin_lo_v=0.35626, threshold_hi_v=0.78331, threshold_lo_v=0.35614, threshold_hi_error_mv=-0.44682, threshold_lo_error_mv=-0.12144, hysteresis_hi_mv=2.6081, hysteresis_lo_mv=1.7464, delay_hi_ns=12.516, delay_lo_ns=11.365, cin_max_ff=2.9102, supply_ua=23.671, cpu_s=42.7 |
| ff_cold | vwin_hi_v=0.86625, vwin_lo_v=0.39375, threshold_hi_v=0.86617, threshold_lo_v=0.39287, threshold_hi_error_mv=-0.083909, threshold_lo_error_mv=-0.87482, hysteresis_hi_mv=2.8326, hysteresis_lo_mv=1.7514, delay_hi_ns=11.981, delay_lo_ns=10.274, cin_max_ff=3.0568, supply_ua=24.208, cpu_s=49.4 |
| ss_cold | vwin_hi_v=0.78375, vwin_lo_v=0.35625, threshold_hi_v=0.78355, threshold_lo_v=0.356, threshold_hi_error_mv=-0.19903, threshold_lo_error_mv=-0.2501, hysteresis_hi_mv=4.1024, hysteresis_lo_mv=2.503, delay_hi_ns=17.558, delay_lo_ns=13.838, cin_max_ff=2.7255, supply_ua=11.559, cpu_s=45.4 |

## cml_div2

| Corner | Result |
|---|---|
| tt | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.75229, swing2_v_6g8=0.64644, cm1_v_6g8=0.80615, cm2_v_6g8=0.96142, i_div1_ma_6g8=3.0839, i_div2_ma_6g8=1.2954, swing_mux_v_6g8=0.69671, i_mux_ma_6g8=0.62146, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.7174, swing2_v_7g5=0.58395, cm1_v_7g5=0.81143, cm2_v_7g5=0.97896, i_div1_ma_7g5=3.0472, i_div2_ma_7g5=1.1985, swing_mux_v_7g5=0.68607, i_mux_ma_7g5=0.61632, ib_div1_ua=19.847, ib_div2_ua=19.842, ib_mux_ua=19.689, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.66596, swing2_v_8g4=0.50221, cm1_v_8g4=0.81951, cm2_v_8g4=0.99833, i_div1_ma_8g4=2.9907 and 14 more |
| ss_hot | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.57966, swing2_v_6g8=0.40922, cm1_v_6g8=0.80963, cm2_v_6g8=0.95524, i_div1_ma_6g8=2.3501, i_div2_ma_6g8=0.90112, swing_mux_v_6g8=0.5793, i_mux_ma_6g8=0.49507, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.53956, swing2_v_7g5=0.35223, cm1_v_7g5=0.81484, cm2_v_7g5=0.96684, i_div1_ma_7g5=2.3162, i_div2_ma_7g5=0.84294, swing_mux_v_7g5=0.55478, i_mux_ma_7g5=0.49158, ib_div1_ua=16.808, ib_div2_ua=16.805, ib_mux_ua=16.642, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.48411, swing2_v_8g4=0.29013, cm1_v_8g4=0.82156, cm2_v_8g4=0.97942, i_div1_ma_8g4=2.2727 and 14 more |
| ff_cold | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.85027, swing2_v_6g8=0.79509, cm1_v_6g8=0.82734, cm2_v_6g8=0.9723, i_div1_ma_6g8=3.7384, i_div2_ma_6g8=1.7368, swing_mux_v_6g8=0.75842, i_mux_ma_6g8=0.76026, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.82268, swing2_v_7g5=0.73718, cm1_v_7g5=0.83129, cm2_v_7g5=0.99267, i_div1_ma_7g5=3.7075, i_div2_ma_7g5=1.6118, swing_mux_v_7g5=0.75348, i_mux_ma_7g5=0.75509, ib_div1_ua=23.408, ib_div2_ua=23.403, ib_mux_ua=23.247, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.78103, swing2_v_8g4=0.65883, cm1_v_8g4=0.8379, cm2_v_8g4=1.0158, i_div1_ma_8g4=3.6573 and 14 more |
| ss_cold | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.64912, swing2_v_6g8=0.5569, cm1_v_6g8=0.78992, cm2_v_6g8=0.94005, i_div1_ma_6g8=2.5328, i_div2_ma_6g8=0.99664, swing_mux_v_6g8=0.62518, i_mux_ma_6g8=0.48347, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.60547, swing2_v_7g5=0.48888, cm1_v_7g5=0.79806, cm2_v_7g5=0.95632, i_div1_ma_7g5=2.4774, i_div2_ma_7g5=0.91417, swing_mux_v_7g5=0.60689, i_mux_ma_7g5=0.47731, ib_div1_ua=17.2, ib_div2_ua=17.2, ib_mux_ua=16.985, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.54849, swing2_v_8g4=0.40705, cm1_v_8g4=0.80844, cm2_v_8g4=0.97369, i_div1_ma_8g4=2.4072 and 14 more |

## cml2cmos

| Corner | Result |
|---|---|
| tt | c2c_2g1_duty_pct=50.161, c2c_2g1_high_v=1.2432, c2c_2g1_low_v=-0.035375, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.89598, c2c_2g1_ib_ua=19.901, c2c_2g1_amp_swing_v=0.75169, c2c_2g1_power_mw=1.0752, c2c_4g2_duty_pct=51, c2c_4g2_high_v=1.24, c2c_4g2_low_v=-0.029954, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=1.034, c2c_4g2_ib_ua=19.901, c2c_4g2_amp_swing_v=0.68383, c2c_4g2_power_mw=1.2408, cpu_s=10.7 |
| ss_hot | c2c_2g1_duty_pct=51.036, c2c_2g1_high_v=1.1743, c2c_2g1_low_v=-0.028741, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.75343, c2c_2g1_ib_ua=16.848, c2c_2g1_amp_swing_v=0.50635, c2c_2g1_power_mw=0.85891, c2c_4g2_duty_pct=51, c2c_4g2_high_v=1.1537, c2c_4g2_low_v=-0.0094093, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.79586, c2c_4g2_ib_ua=16.848, c2c_4g2_amp_swing_v=0.53909, c2c_4g2_power_mw=0.90728, cpu_s=10.5 |
| ff_cold | c2c_2g1_duty_pct=49.053, c2c_2g1_high_v=1.3007, c2c_2g1_low_v=-0.029611, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=1.0796, c2c_2g1_ib_ua=23.477, c2c_2g1_amp_swing_v=0.87276, c2c_2g1_power_mw=1.3603, c2c_4g2_duty_pct=50, c2c_4g2_high_v=1.3009, c2c_4g2_low_v=-0.030093, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=1.2793, c2c_4g2_ib_ua=23.477, c2c_4g2_amp_swing_v=0.74948, c2c_4g2_power_mw=1.6119, cpu_s=8 |
| ss_cold | c2c_2g1_duty_pct=50.893, c2c_2g1_high_v=1.2166, c2c_2g1_low_v=-0.064772, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.72173, c2c_2g1_ib_ua=17.281, c2c_2g1_amp_swing_v=0.68511, c2c_2g1_power_mw=0.82277, c2c_4g2_duty_pct=49.821, c2c_4g2_high_v=1.126, c2c_4g2_low_v=0.011928, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.71493, c2c_4g2_ib_ua=17.281, c2c_4g2_amp_swing_v=0.61581, c2c_4g2_power_mw=0.81502, cpu_s=8.2 |

