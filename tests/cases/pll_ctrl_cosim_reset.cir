pll_ctrl through d_cosim, outputs around reset
* ============================================================================
*  pll_ctrl_cosim_reset.cir  d_cosim library of pll_ctrl, released from reset
* ============================================================================

* ----------------------------------------------------------------------------
*  Pins, 1.2 V with 100 ps edges
* ----------------------------------------------------------------------------

vclk   clk_a  0 pulse(0 1.2 1n   100p 100p 6.15n 12.5n)
vwin   win_a  0 pulse(0 1.2 3.3n 100p 100p 12.4n 25n)
vrst   rst_a  0 pwl(0 0 100n 0 100.1n 1.2)
vlow   low_a  0 0
vhigh  high_a 0 1.2

aadc [clk_a win_a low_a rst_a low_a high_a low_a] [clk win oow rst sck csn mosi] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------------
*  Logic
* ----------------------------------------------------------------------------

acore [clk win oow rst sck csn mosi]
+     [band2 band1 band0 trim2 trim1 trim0 hold cp_en div1 div0 out_en lock miso
+      cal_fail done state2 state1 state0 c7 c6 c5 c4 c3 c2 c1 c0] ctrl
.model ctrl d_cosim simulation="./pll_ctrl_cosim.so"

adac [band2 band1 band0 trim2 trim1 trim0 hold cp_en div1 div0 out_en lock state2 state1 state0]
+    [v_band2 v_band1 v_band0 v_trim2 v_trim1 v_trim0 v_hold v_cp_en v_div1 v_div0 v_out_en
+     v_lock v_state2 v_state1 v_state0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1u
wrdata cosim.txt v(v_band2) v(v_band1) v(v_band0) v(v_trim2) v(v_trim1) v(v_trim0)
+ v(v_hold) v(v_cp_en) v(v_div1) v(v_div0) v(v_out_en) v(v_lock) v(v_state2) v(v_state1) v(v_state0)
.endc
.end
