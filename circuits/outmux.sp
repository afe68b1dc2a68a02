* ============================================================================
*  outmux.sp  CML two-to-one selector of the divider taps
* ============================================================================

.subckt outmux a_p a_n b_p b_n sel ib y_p y_n vdd vss

* tail reference
xmb    ib    ib    vss   vss sg13_lv_nmos w=0.5u l=0.26u ng=1   $ 20 uA diode, mirror unit
xmt    tail  ib    vss   vss sg13_lv_nmos w=20u  l=0.26u ng=10  $ 40 x the diode, 0.8 mA

* shared loads
xrl_p  vdd   y_p   vss   rppd w=2u l=3.6u b=0                    $ 500 Ohm, 0.4 V swing at 0.8 mA
xrl_n  vdd   y_n   vss   rppd w=2u l=3.6u b=0

* a pair, /2 tap
xma_p  y_n   a_p   src_a vss sg13_lv_nmos w=6u   l=0.13u ng=6   $ 1 um fingers against gate resistance
xma_n  y_p   a_n   src_a vss sg13_lv_nmos w=6u   l=0.13u ng=6

* b pair, /4 tap
xmb_p  y_n   b_p   src_b vss sg13_lv_nmos w=6u   l=0.13u ng=6
xmb_n  y_p   b_n   src_b vss sg13_lv_nmos w=6u   l=0.13u ng=6

* tail steering
xms_a  src_a sel   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=8   $ 50 mV drop at full gate drive
xms_b  src_b selb  tail  vss sg13_lv_nmos w=8u   l=0.13u ng=8
xmi_p  selb  sel   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi_n  selb  sel   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

cw_y_p y_p   vss   4f
cw_y_n y_n   vss   4f
cw_tail tail vss   3f
.ends outmux
