* ============================================================================
*  pll_core.sp  top level of the analog PLL
* ============================================================================

.subckt pll_core ref_in band0 band1 band2 trim0 trim1 trim2 hold holdb cp_en
+ div_sel0 div_sel1 out_en clk_out clk_logic clk_window out_of_window vctrl
+ fb_ck vdd vss

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------

xbias   hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+       vmid vwin_hi vwin_lo vdd vss bias

* ----------------------------------------------------------------------------
*  Reference, detector, pump and filter
* ----------------------------------------------------------------------------

xrefbuf ref_in ref_ck vdd vss refbuf
xpfd    ref_ck fb_ck up upb dn dnb vdd vss pfd

* The oscillator gain is negative, so up drives the sink and dn the source.
xcp     dn dnb up upb trim0 trim1 trim2 cp_en ib_cp cp_out vdd vss chargepump

xlf     cp_out vctrl vmid hold holdb vdd vss loopfilter
xwin    vctrl vwin_hi vwin_lo ib_win out_of_window vdd vss vctrl_window

* ----------------------------------------------------------------------------
*  Oscillator
* ----------------------------------------------------------------------------

xcore   vctrl vmid band0 band1 band2 ib_vco tank_p tank_n vdd vss vco_core
xcoil   tank_p tank_n vss coil

* ----------------------------------------------------------------------------
*  Feedback divider
* ----------------------------------------------------------------------------

xdiv1   tank_p tank_n ib_div1 div2_p div2_n vdd vss cml_div2 scale=1
xdiv2   div2_p div2_n ib_div2 div4_p div4_n vdd vss cml_div2 scale=0.67
xc2cfb  div4_p div4_n ib_c2c_fb div4_ck vdd vss cml2cmos
xdiv6   div4_ck fb_ck vdd vss tspc_div6

* ----------------------------------------------------------------------------
*  Window and logic clocks
* ----------------------------------------------------------------------------

xwdiv4  fb_ck win4_ck vdd vss tspc_div4
xwdiv2  win4_ck clk_window vdd vss tspc_div2
xldiv4  ref_ck clk_logic vdd vss tspc_div4

* ----------------------------------------------------------------------------
*  Output path
* ----------------------------------------------------------------------------

xmux    div2_p div2_n div4_p div4_n sel_tap ib_mux mux_p mux_n vdd vss outmux
xc2cout mux_p mux_n ib_c2c_out post_ck vdd vss cml2cmos
xdiv8   post_ck post_ck8 vdd vss tspc_div2
xpost   post_ck post_ck8 div_sel0 div_sel1 out_en post_out sel_tap vdd vss postdiv
xdrv    post_out clk_out vdd vss outdrv
.ends pll_core
