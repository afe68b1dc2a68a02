* ============================================================================
*  loop_gain_netlist.sp  ideal bias and loop filter, R1 4.7 kOhm
* ============================================================================

* vmid 0.6545 V at 1.2 V
.subckt bias hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+ vmid vwin_hi vwin_lo vdd vss
rtop vdd vmid 10k
rbot vmid vss 12k
rhi  vwin_hi vss 10k
rlo  vwin_lo vss 10k
.ends bias

.subckt loopfilter cp_out vctrl vmid hold holdb vdd vss
r1 cp_out c1    4.7k
c1 c1     vss   70p
c2 cp_out vss   1p
r3 cp_out vctrl 1k
.ends loopfilter
