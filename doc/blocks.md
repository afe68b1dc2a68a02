# Block bench record

Made by `make blocks` (benches/run_blocks.py on benches/blocks.toml) on 2026-12-21, schematic netlists at each corner. Each line is the bench's own printout.

## tspc_div2

| Corner | Result |
|---|---|
| tt | ratio_low=2, duty_low_pct=49.968, current_low_ua=1.0457, ratio_high=2, duty_high_pct=50.113, current_high_ua=62.839, fmax_ghz=6.3, fmax_at_sweep_end=0, cpu_s=15.6 |
| ss_hot | ratio_low=2, duty_low_pct=49.97, current_low_ua=0.99485, ratio_high=2, duty_high_pct=50.19, current_high_ua=58.439, fmax_ghz=5.25, fmax_at_sweep_end=0, cpu_s=12.9 |
| ff_cold | ratio_low=2, duty_low_pct=49.989, current_low_ua=1.1297, ratio_high=2, duty_high_pct=50.023, current_high_ua=67.315, fmax_ghz=8.4, fmax_at_sweep_end=0, cpu_s=17.3 |

## tspc_div4

| Corner | Result |
|---|---|
| tt | ratio_low=4, duty_low_pct=49.85, current_low_ua=9.3256, ratio_high=4, duty_high_pct=49.854, current_high_ua=11.409, fmax_ghz=5.6, fmax_at_sweep_end=1, cpu_s=52.6 |
| ss_hot | ratio_low=4, duty_low_pct=49.83, current_low_ua=8.7619, ratio_high=4, duty_high_pct=49.837, current_high_ua=10.851, fmax_ghz=4.2, fmax_at_sweep_end=0, cpu_s=55.1 |
| ff_cold | ratio_low=4, duty_low_pct=49.905, current_low_ua=10.036, ratio_high=4, duty_high_pct=49.831, current_high_ua=12.31, fmax_ghz=5.6, fmax_at_sweep_end=1, cpu_s=62.7 |

## tspc_div6

| Corner | Result |
|---|---|
| tt | ratio_low=6, duty_low_pct=49.872, current_low_ua=77.754, ratio_high=6, duty_high_pct=49.836, current_high_ua=95.672, fmax_ghz=5.25, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=95.5 |
| ss_hot | ratio_low=6, duty_low_pct=49.806, current_low_ua=72.346, ratio_high=6, duty_high_pct=49.767, current_high_ua=89.009, fmax_ghz=3.675, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=76.6 |
| ff_cold | ratio_low=6, duty_low_pct=49.885, current_low_ua=83.941, ratio_high=6, duty_high_pct=49.869, current_high_ua=103.54, fmax_ghz=6.3, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1, cpu_s=89.7 |

## bias

| Corner | Result |
|---|---|
| tt | ib_cp_ua=10.01, ib_vco_ua=20.224, ib_div1_ua=19.886, ib_div2_ua=19.886, ib_c2c_fb_ua=19.886, ib_c2c_out_ua=19.886, ib_mux_ua=19.886, ib_win_ua=19.886, vmid_v=0.59791, vwin_hi_v=0.8237, vwin_lo_v=0.3737, vmid_hold_v=0.6007, vmid_hold_delta_mv=2.785, r1_kohm=4.9514, icp_r1_v=0.29739, supply_ua=266.46, supply_hold_ua=467.07, power_uw=319.75, power_hold_uw=560.48, vmid_settle_from_zero_us=0.40845, vmid_settle_from_zero_bound_us=0.40225, vmid_settle_from_vdd_us=0.42589, vmid_settle_from_vdd_bound_us=0.40205, vmid_c1_final_v=0.60071, startup_fast_ramp_us=0.98926, startup_fast_ramp_half_vdd_v=0.77484, startup_slow_ramp_us=95.092, startup_slow_ramp_half_vdd_v=0.62382, cpu_s=12.2 |
| ss_hot | ib_cp_ua=8.4866, ib_vco_ua=18.173, ib_div1_ua=23.765, ib_div2_ua=23.765, ib_c2c_fb_ua=23.765, ib_c2c_out_ua=23.765, ib_mux_ua=23.765, ib_win_ua=23.765, vmid_v=0.56826, vwin_hi_v=0.78266, vwin_lo_v=0.35516, vmid_hold_v=0.56948, vmid_hold_delta_mv=1.225, r1_kohm=5.5431, icp_r1_v=0.28225, supply_ua=277.02, supply_hold_ua=509.19, power_uw=315.8, power_hold_uw=580.48, vmid_settle_from_zero_us=0.40904, vmid_settle_from_zero_bound_us=0.39777, vmid_settle_from_vdd_us=0.40844, vmid_settle_from_vdd_bound_us=0.39792, vmid_c1_final_v=0.56949, startup_fast_ramp_us=1.0045, startup_fast_ramp_half_vdd_v=0.84025, startup_slow_ramp_us=95.086, startup_slow_ramp_half_vdd_v=0.63775, cpu_s=12.9 |
| ff_cold | ib_cp_ua=11.793, ib_vco_ua=23.125, ib_div1_ua=18.482, ib_div2_ua=18.482, ib_c2c_fb_ua=18.482, ib_c2c_out_ua=18.482, ib_mux_ua=18.482, ib_win_ua=18.482, vmid_v=0.62752, vwin_hi_v=0.8647, vwin_lo_v=0.3922, vmid_hold_v=0.63047, vmid_hold_delta_mv=2.9557, r1_kohm=4.4256, icp_r1_v=0.31315, supply_ua=277.1, supply_hold_ua=466.95, power_uw=349.15, power_hold_uw=588.35, vmid_settle_from_zero_us=0.40912, vmid_settle_from_zero_bound_us=0.40631, vmid_settle_from_vdd_us=0.43547, vmid_settle_from_vdd_bound_us=0.40618, vmid_c1_final_v=0.63049, startup_fast_ramp_us=0.98347, startup_fast_ramp_half_vdd_v=0.73246, startup_slow_ramp_us=95.084, startup_slow_ramp_half_vdd_v=0.64122, cpu_s=12.4 |

## pfd_pump

| Corner | Result |
|---|---|
| tt | icp_up_low_ua=60.686, icp_dn_low_ua=60.086, mismatch_low_pct=0.99376, icp_up_mid_ua=60.673, icp_dn_mid_ua=60.36, mismatch_mid_pct=0.51665, icp_up_high_ua=60.585, icp_dn_high_ua=60.414, mismatch_high_pct=0.28219, mismatch_max_pct=0.99376, icp_up_trim000_ua=30.649, icp_dn_trim000_ua=30.738, icp_up_trim111_ua=99.276, icp_dn_trim111_ua=98.858, pump_off_na=27.814, r1_kohm=4.9515, r3_kohm=1.9995, hold_settle_c1_mv=0.086156, hold_settle_vctrl_mv=0.0098985, static_phase_vmid_ps=2.5056, pfd_gain_zero=1.3697, pfd_gain_wide=1.3847, reset_pulse_ps=188.6, reset_pulse_350_ps=188.63, reset_pulse_283_ps=188.56, fd_fast_ref_ua=23.295, fd_fast_fb_ua=-23.417, static_phase_low_ps=-7.6613, static_phase_high_ps=-9.9587, hold_leak_na=0.0048008 and 2 more |
| ss_hot | icp_up_low_ua=60.89, icp_dn_low_ua=60.096, mismatch_low_pct=1.3127, icp_up_mid_ua=60.867, icp_dn_mid_ua=60.595, mismatch_mid_pct=0.44709, icp_up_high_ua=60.526, icp_dn_high_ua=60.664, mismatch_high_pct=-0.22735, mismatch_max_pct=1.3127, icp_up_trim000_ua=30.941, icp_dn_trim000_ua=31.136, icp_up_trim111_ua=98.013, icp_dn_trim111_ua=97.828, pump_off_na=351.83, r1_kohm=5.5432, r3_kohm=2.2294, hold_settle_c1_mv=2.0708, hold_settle_vctrl_mv=0.31052, static_phase_vmid_ps=8.0039, pfd_gain_zero=1.1236, pfd_gain_wide=1.1343, reset_pulse_ps=262.69, reset_pulse_350_ps=262.74, reset_pulse_283_ps=262.65, fd_fast_ref_ua=19.643, fd_fast_fb_ua=-19.997, static_phase_low_ps=-0.028876, static_phase_high_ps=-16.087, hold_leak_na=1.3277 and 2 more |
| ff_cold | icp_up_low_ua=60.789, icp_dn_low_ua=60.151, mismatch_low_pct=1.0549, icp_up_mid_ua=60.776, icp_dn_mid_ua=60.432, mismatch_mid_pct=0.56732, icp_up_high_ua=60.712, icp_dn_high_ua=60.501, mismatch_high_pct=0.34855, mismatch_max_pct=1.0549, icp_up_trim000_ua=30.644, icp_dn_trim000_ua=30.717, icp_up_trim111_ua=100.09, icp_dn_trim111_ua=99.207, pump_off_na=3.0709, r1_kohm=4.4256, r3_kohm=1.7943, hold_settle_c1_mv=1.983e-05, hold_settle_vctrl_mv=3.18e-05, static_phase_vmid_ps=-2.8383, pfd_gain_zero=1.6483, pfd_gain_wide=1.6739, reset_pulse_ps=139.64, reset_pulse_350_ps=139.65, reset_pulse_283_ps=139.63, fd_fast_ref_ua=27.612, fd_fast_fb_ua=-27.434, static_phase_low_ps=-10.077, static_phase_high_ps=-10.134, hold_leak_na=0.010236 and 2 more |

## vctrl_window

| Corner | Result |
|---|---|
| tt | vwin_hi_v=0.825, vwin_lo_v=0.375, threshold_hi_v=0.8247, threshold_lo_v=0.37414, threshold_hi_error_mv=-0.30292, threshold_lo_error_mv=-0.86012, hysteresis_hi_mv=2.8952, hysteresis_lo_mv=1.7631, delay_hi_ns=12.459, delay_lo_ns=10.975, cin_max_ff=2.9761, supply_ua=22.565, cpu_s=49.8 |
| ss_hot | vwin_hi_v=0.78376, vwin_lo_v=0.35626, threshold_hi_v=0.78331, threshold_lo_v=0.35614, threshold_hi_error_mv=-0.44683, threshold_lo_error_mv=-0.12145, hysteresis_hi_mv=2.608, hysteresis_lo_mv=1.7464, delay_hi_ns=12.516, delay_lo_ns=11.365, cin_max_ff=2.9102, supply_ua=23.67, cpu_s=44.6 |
| ff_cold | vwin_hi_v=0.86625, vwin_lo_v=0.39375, threshold_hi_v=0.86617, threshold_lo_v=0.39287, threshold_hi_error_mv=-0.083909, threshold_lo_error_mv=-0.87482, hysteresis_hi_mv=2.8326, hysteresis_lo_mv=1.7514, delay_hi_ns=11.982, delay_lo_ns=10.275, cin_max_ff=3.0568, supply_ua=24.206, cpu_s=46.1 |

## cml_div2

| Corner | Result |
|---|---|
| tt | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.75508, swing2_v_6g8=0.65585, cm1_v_6g8=0.80521, cm2_v_6g8=0.95898, i_div1_ma_6g8=3.0911, i_div2_ma_6g8=1.3088, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.72032, swing2_v_7g5=0.5935, cm1_v_7g5=0.81051, cm2_v_7g5=0.97654, i_div1_ma_7g5=3.0542, i_div2_ma_7g5=1.2115, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.6691, swing2_v_8g4=0.51146, cm1_v_8g4=0.8187, cm2_v_8g4=0.99597, i_div1_ma_8g4=2.9969, i_div2_ma_8g4=1.104, div1_ok_7g5_swing_high=1, i_div1_ma_7g5_swing_high=3.6061, powerup_states_ok=4, div_fmin_ghz=5, div_fmax_ghz=11, sense_mv_5g0=128.75 and 5 more |
| ss_hot | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.5918, swing2_v_6g8=0.48513, cm1_v_6g8=0.79537, cm2_v_6g8=0.91709, i_div1_ma_6g8=2.4491, i_div2_ma_6g8=1.0881, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.55251, swing2_v_7g5=0.43412, cm1_v_7g5=0.80114, cm2_v_7g5=0.92873, i_div1_ma_7g5=2.4117, i_div2_ma_7g5=1.0297, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.49933, swing2_v_8g4=0.38156, cm1_v_8g4=0.80865, cm2_v_8g4=0.94135, i_div1_ma_8g4=2.3633, i_div2_ma_8g4=0.96629, div1_ok_7g5_swing_high=1, i_div1_ma_7g5_swing_high=2.7601, powerup_states_ok=4, div_fmin_ghz=5, div_fmax_ghz=11, sense_mv_5g0=146.88 and 5 more |
| ff_cold | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.84459, swing2_v_6g8=0.72547, cm1_v_6g8=0.84644, cm2_v_6g8=1.0111, i_div1_ma_6g8=3.581, i_div2_ma_6g8=1.5034, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.81547, swing2_v_7g5=0.66689, cm1_v_7g5=0.85048, cm2_v_7g5=1.0305, i_div1_ma_7g5=3.5492, i_div2_ma_7g5=1.3837, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.76962, swing2_v_8g4=0.58676, cm1_v_8g4=0.85689, cm2_v_8g4=1.0523, i_div1_ma_8g4=3.5, i_div2_ma_8g4=1.2495, div1_ok_7g5_swing_high=1, i_div1_ma_7g5_swing_high=4.3535, powerup_states_ok=4, div_fmin_ghz=5, div_fmax_ghz=11, sense_mv_5g0=128.75 and 5 more |

## cml2cmos

| Corner | Result |
|---|---|
| tt | c2c_2g1_duty_pct=49.875, c2c_2g1_high_v=1.2402, c2c_2g1_low_v=-0.030693, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.60854, c2c_2g1_power_mw=0.73025, c2c_4g2_duty_pct=50, c2c_4g2_high_v=1.2318, c2c_4g2_low_v=-0.02381, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.70596, c2c_4g2_power_mw=0.84716, cpu_s=4.4 |
| ss_hot | c2c_2g1_duty_pct=50.25, c2c_2g1_high_v=1.1782, c2c_2g1_low_v=-0.031146, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.55548, c2c_2g1_power_mw=0.63325, c2c_4g2_duty_pct=50.607, c2c_4g2_high_v=1.1315, c2c_4g2_low_v=0.0088011, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.59831, c2c_4g2_power_mw=0.68207, cpu_s=4.7 |
| ff_cold | c2c_2g1_duty_pct=49.303, c2c_2g1_high_v=1.2941, c2c_2g1_low_v=-0.024053, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.67496, c2c_2g1_power_mw=0.85045, c2c_4g2_duty_pct=50, c2c_4g2_high_v=1.2924, c2c_4g2_low_v=-0.023876, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.81851, c2c_4g2_power_mw=1.0313, cpu_s=6 |

