# Block bench record

Made by `make blocks` (benches/run_blocks.py on benches/blocks.toml) on 2026-12-20, schematic netlists at each corner. Each line is the bench's own printout.

## tspc_div2

| Corner | Result |
|---|---|
| tt | ratio_low=2, duty_low_pct=49.968, current_low_ua=1.0457, ratio_high=2, duty_high_pct=50.113, current_high_ua=62.839, fmax_ghz=6.3, fmax_at_sweep_end=0 |
| ss_hot | ratio_low=2, duty_low_pct=49.97, current_low_ua=0.99485, ratio_high=2, duty_high_pct=50.19, current_high_ua=58.439, fmax_ghz=5.25, fmax_at_sweep_end=0 |
| ff_cold | ratio_low=2, duty_low_pct=49.989, current_low_ua=1.1297, ratio_high=2, duty_high_pct=50.023, current_high_ua=67.315, fmax_ghz=8.4, fmax_at_sweep_end=0 |

## tspc_div4

| Corner | Result |
|---|---|
| tt | ratio_low=4, duty_low_pct=49.85, current_low_ua=9.3256, ratio_high=4, duty_high_pct=49.854, current_high_ua=11.409, fmax_ghz=5.6, fmax_at_sweep_end=1 |
| ss_hot | ratio_low=4, duty_low_pct=49.83, current_low_ua=8.7619, ratio_high=4, duty_high_pct=49.837, current_high_ua=10.851, fmax_ghz=4.2, fmax_at_sweep_end=0 |
| ff_cold | ratio_low=4, duty_low_pct=49.905, current_low_ua=10.036, ratio_high=4, duty_high_pct=49.831, current_high_ua=12.31, fmax_ghz=5.6, fmax_at_sweep_end=1 |

## tspc_div6

| Corner | Result |
|---|---|
| tt | ratio_low=6, duty_low_pct=49.872, current_low_ua=77.754, ratio_high=6, duty_high_pct=49.836, current_high_ua=95.672, fmax_ghz=5.25, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1 |
| ss_hot | ratio_low=6, duty_low_pct=49.806, current_low_ua=72.346, ratio_high=6, duty_high_pct=49.767, current_high_ua=89.009, fmax_ghz=3.675, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1 |
| ff_cold | ratio_low=6, duty_low_pct=49.885, current_low_ua=83.941, ratio_high=6, duty_high_pct=49.869, current_high_ua=103.54, fmax_ghz=6.3, fmax_at_sweep_end=0, settle_state_00_h0_cycles=1, settle_state_00_h1_cycles=1, settle_all_low_cycles=0, settle_all_high_cycles=0, settle_state_10_x_cycles=0, settle_worst_cycles=1 |

## bias

| Corner | Result |
|---|---|
| tt | ib_cp_ua=10.01, ib_vco_ua=20.224, ib_div1_ua=19.886, ib_div2_ua=19.886, ib_c2c_fb_ua=19.886, ib_c2c_out_ua=19.886, ib_mux_ua=19.886, ib_win_ua=19.886, vmid_v=0.60001, vwin_hi_v=0.82501, vwin_lo_v=0.37501, vmid_hold_v=0.6018, r1_kohm=5.9996, icp_r1_v=0.36035, supply_ua=196.21, supply_hold_ua=396.52, power_uw=235.45, vmid_settle_from_zero_us=0.41607, vmid_settle_from_zero_bound_us=0.4024, vmid_settle_from_vdd_us=0.45748, vmid_settle_from_vdd_bound_us=0.4019, vmid_c1_final_v=0.6018, startup_fast_ramp_us=0.98926, startup_fast_ramp_half_vdd_v=0.77484, startup_slow_ramp_us=95.092, startup_slow_ramp_half_vdd_v=0.62382 |
| ss_hot | ib_cp_ua=8.4866, ib_vco_ua=18.173, ib_div1_ua=23.765, ib_div2_ua=23.765, ib_c2c_fb_ua=23.765, ib_c2c_out_ua=23.765, ib_mux_ua=23.765, ib_win_ua=23.765, vmid_v=0.57026, vwin_hi_v=0.78391, vwin_lo_v=0.35641, vmid_hold_v=0.57098, r1_kohm=6.7198, icp_r1_v=0.34217, supply_ua=217.18, supply_hold_ua=449.27, power_uw=247.59, vmid_settle_from_zero_us=0.41691, vmid_settle_from_zero_bound_us=0.39798, vmid_settle_from_vdd_us=0.42668, vmid_settle_from_vdd_bound_us=0.3977, vmid_c1_final_v=0.57098, startup_fast_ramp_us=1.0044, startup_fast_ramp_half_vdd_v=0.84025, startup_slow_ramp_us=95.086, startup_slow_ramp_half_vdd_v=0.63775 |
| ff_cold | ib_cp_ua=11.793, ib_vco_ua=23.125, ib_div1_ua=18.482, ib_div2_ua=18.482, ib_c2c_fb_ua=18.482, ib_c2c_out_ua=18.482, ib_mux_ua=18.482, ib_win_ua=18.482, vmid_v=0.63001, vwin_hi_v=0.86625, vwin_lo_v=0.39376, vmid_hold_v=0.6313, r1_kohm=5.3599, icp_r1_v=0.37926, supply_ua=194.89, supply_hold_ua=384.37, power_uw=245.56, vmid_settle_from_zero_us=0.41695, vmid_settle_from_zero_bound_us=0.40642, vmid_settle_from_vdd_us=0.47607, vmid_settle_from_vdd_bound_us=0.40607, vmid_c1_final_v=0.6313, startup_fast_ramp_us=0.98347, startup_fast_ramp_half_vdd_v=0.73246, startup_slow_ramp_us=95.084, startup_slow_ramp_half_vdd_v=0.64122 |

## pfd_pump

| Corner | Result |
|---|---|
| tt | icp_up_low_ua=60.686, icp_dn_low_ua=60.086, mismatch_low_pct=0.99376, icp_up_mid_ua=60.673, icp_dn_mid_ua=60.36, mismatch_mid_pct=0.51665, icp_up_high_ua=60.585, icp_dn_high_ua=60.414, mismatch_high_pct=0.28219, mismatch_max_pct=0.99376, icp_up_trim000_ua=30.649, icp_dn_trim000_ua=30.738, icp_up_trim111_ua=99.276, icp_dn_trim111_ua=98.858, pump_off_na=27.814, r1_kohm=6.0048, r3_kohm=1.9995, hold_settle_c1_mv=0.059118, hold_settle_vctrl_mv=0.0066642, static_phase_vmid_ps=2.5057, pfd_gain_zero=1.3694, pfd_gain_wide=1.3845, reset_pulse_ps=188.6, reset_pulse_350_ps=188.63, reset_pulse_283_ps=188.56, fd_fast_ref_ua=23.291, fd_fast_fb_ua=-23.409, static_phase_low_ps=-7.6613, static_phase_high_ps=-9.9584, hold_leak_na=0.0048008 and 2 more |
| ss_hot | icp_up_low_ua=60.89, icp_dn_low_ua=60.096, mismatch_low_pct=1.3127, icp_up_mid_ua=60.867, icp_dn_mid_ua=60.595, mismatch_mid_pct=0.44709, icp_up_high_ua=60.526, icp_dn_high_ua=60.664, mismatch_high_pct=-0.22735, mismatch_max_pct=1.3127, icp_up_trim000_ua=30.941, icp_dn_trim000_ua=31.136, icp_up_trim111_ua=98.013, icp_dn_trim111_ua=97.828, pump_off_na=351.83, r1_kohm=6.7256, r3_kohm=2.2294, hold_settle_c1_mv=1.6659, hold_settle_vctrl_mv=0.24483, static_phase_vmid_ps=8.004, pfd_gain_zero=1.1234, pfd_gain_wide=1.1341, reset_pulse_ps=262.69, reset_pulse_350_ps=262.74, reset_pulse_283_ps=262.65, fd_fast_ref_ua=19.639, fd_fast_fb_ua=-19.99, static_phase_low_ps=-0.02874, static_phase_high_ps=-16.086, hold_leak_na=1.3277 and 2 more |
| ff_cold | icp_up_low_ua=60.789, icp_dn_low_ua=60.151, mismatch_low_pct=1.0549, icp_up_mid_ua=60.776, icp_dn_mid_ua=60.432, mismatch_mid_pct=0.56732, icp_up_high_ua=60.712, icp_dn_high_ua=60.501, mismatch_high_pct=0.34855, mismatch_max_pct=1.0549, icp_up_trim000_ua=30.644, icp_dn_trim000_ua=30.717, icp_up_trim111_ua=100.09, icp_dn_trim111_ua=99.207, pump_off_na=3.0709, r1_kohm=5.3645, r3_kohm=1.7943, hold_settle_c1_mv=3.5e-06, hold_settle_vctrl_mv=3.084e-05, static_phase_vmid_ps=-2.8384, pfd_gain_zero=1.648, pfd_gain_wide=1.6736, reset_pulse_ps=139.64, reset_pulse_350_ps=139.65, reset_pulse_283_ps=139.63, fd_fast_ref_ua=27.606, fd_fast_fb_ua=-27.424, static_phase_low_ps=-10.077, static_phase_high_ps=-10.134, hold_leak_na=0.010236 and 2 more |

## vctrl_window

| Corner | Result |
|---|---|
| tt | vwin_hi_v=0.82501, vwin_lo_v=0.37501, threshold_hi_v=0.82475, threshold_lo_v=0.37417, threshold_hi_error_mv=-0.25782, threshold_lo_error_mv=-0.83852, hysteresis_hi_mv=2.9851, hysteresis_lo_mv=1.808, delay_hi_ns=12.766, delay_lo_ns=11.261, cin_max_ff=2.975, supply_ua=22.565 |
| ss_hot | vwin_hi_v=0.78391, vwin_lo_v=0.35641, threshold_hi_v=0.78347, threshold_lo_v=0.35634, threshold_hi_error_mv=-0.4461, threshold_lo_error_mv=-0.076338, hysteresis_hi_mv=2.6095, hysteresis_lo_mv=1.6563, delay_hi_ns=12.804, delay_lo_ns=11.632, cin_max_ff=2.9217, supply_ua=23.67 |
| ff_cold | vwin_hi_v=0.86625, vwin_lo_v=0.39376, threshold_hi_v=0.86617, threshold_lo_v=0.39288, threshold_hi_error_mv=-0.084137, threshold_lo_error_mv=-0.87341, hysteresis_hi_mv=2.8328, hysteresis_lo_mv=1.7485, delay_hi_ns=12.295, delay_lo_ns=10.562, cin_max_ff=3.0552, supply_ua=24.206 |

## cml_div2

| Corner | Result |
|---|---|
| tt | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.6662, swing2_v_6g8=0.603, cm1_v_6g8=0.8234, cm2_v_6g8=0.9598, i_div1_ma_6g8=2.957, i_div2_ma_6g8=1.306, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.6429, swing2_v_7g5=0.5544, cm1_v_7g5=0.8262, cm2_v_7g5=0.9753, i_div1_ma_7g5=2.937, i_div2_ma_7g5=1.22, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.6082, swing2_v_8g4=0.4873, cm1_v_8g4=0.8308, cm2_v_8g4=0.9928, i_div1_ma_8g4=2.905, i_div2_ma_8g4=1.123, div1_ok_7g5_swing_high=1, i_div1_ma_7g5_swing_high=3.439, powerup_states_ok=4, div_fmin_ghz=5, div_fmax_ghz=11, sense_mv_5g0=183.1 and 4 more |
| ss_hot | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.5053, swing2_v_6g8=0.4541, cm1_v_6g8=0.8138, cm2_v_6g8=0.921, i_div1_ma_6g8=2.324, i_div2_ma_6g8=1.07, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.4813, swing2_v_7g5=0.4211, cm1_v_7g5=0.8167, cm2_v_7g5=0.9305, i_div1_ma_7g5=2.304, i_div2_ma_7g5=1.021, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.4491, swing2_v_8g4=0.3769, cm1_v_8g4=0.821, cm2_v_8g4=0.9413, i_div1_ma_8g4=2.276, i_div2_ma_8g4=0.967, div1_ok_7g5_swing_high=1, i_div1_ma_7g5_swing_high=2.624, powerup_states_ok=4, div_fmin_ghz=5, div_fmax_ghz=11, sense_mv_5g0=219.4 and 4 more |
| ff_cold | div1_ok_6g8=1, div2_ok_6g8=1, swing1_v_6g8=0.7668, swing2_v_6g8=0.6775, cm1_v_6g8=0.8631, cm2_v_6g8=1.011, i_div1_ma_6g8=3.447, i_div2_ma_6g8=1.507, div1_ok_7g5=1, div2_ok_7g5=1, swing1_v_7g5=0.7443, swing2_v_7g5=0.6295, cm1_v_7g5=0.8652, cm2_v_7g5=1.029, i_div1_ma_7g5=3.429, i_div2_ma_7g5=1.398, div1_ok_8g4=1, div2_ok_8g4=1, swing1_v_8g4=0.7118, swing2_v_8g4=0.5633, cm1_v_8g4=0.8691, cm2_v_8g4=1.049, i_div1_ma_8g4=3.399, i_div2_ma_8g4=1.275, div1_ok_7g5_swing_high=1, i_div1_ma_7g5_swing_high=4.158, powerup_states_ok=4, div_fmin_ghz=5, div_fmax_ghz=11, sense_mv_5g0=183.1 and 4 more |

## cml2cmos

| Corner | Result |
|---|---|
| tt | c2c_2g1_duty_pct=49.54, c2c_2g1_high_v=1.242, c2c_2g1_low_v=-0.02984, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.609, c2c_2g1_power_mw=0.7308, c2c_4g2_duty_pct=50, c2c_4g2_high_v=1.233, c2c_4g2_low_v=-0.0254, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.7121, c2c_4g2_power_mw=0.8545 |
| ss_hot | c2c_2g1_duty_pct=49.95, c2c_2g1_high_v=1.179, c2c_2g1_low_v=-0.03108, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.5562, c2c_2g1_power_mw=0.634, c2c_4g2_duty_pct=50.68, c2c_4g2_high_v=1.136, c2c_4g2_low_v=0.004733, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.6057, c2c_4g2_power_mw=0.6905 |
| ff_cold | c2c_2g1_duty_pct=49.16, c2c_2g1_high_v=1.296, c2c_2g1_low_v=-0.02511, c2c_2g1_every_cycle=1, c2c_2g1_i_ma=0.6744, c2c_2g1_power_mw=0.8497, c2c_4g2_duty_pct=50.86, c2c_4g2_high_v=1.293, c2c_4g2_low_v=-0.02499, c2c_4g2_every_cycle=1, c2c_4g2_i_ma=0.8215, c2c_4g2_power_mw=1.035 |

