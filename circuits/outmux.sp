* ============================================================================
*  outmux.sp  CML two-to-one selector of the divider taps
* ============================================================================

.subckt outmux a_p a_n b_p b_n sel ib y_p y_n vdd vss

* tail reference
* The 20 uA is steered into the diode of the selected tail, whose switch is a
* PMOS with the ib node above it. A transmission gate passing the diode's
* 0.6 V had both devices at threshold at ss, -40 C and 1.14 V, and after a tap
* change the selected tail took over 6 ns to come back to its current.
* The other tail's gate is held at vss.
* A steering pair in series with one tail left the tail at 0.1 V at ss_hot,
* because the divider outputs sit only about 0.83 V above vss there.
xmi_p  selb   sel    vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi_n  selb   sel    vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsa   bias_a selb   ib     vdd sg13_lv_pmos w=2u   l=0.13u ng=2   $ on while sel is high
xmsb   bias_b sel    ib     vdd sg13_lv_pmos w=2u   l=0.13u ng=2
xmda   bias_a bias_a vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 20 uA diode, mirror unit
xmdb   bias_b bias_b vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmoa   bias_a selb   vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmob   bias_b sel    vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tails
* Minimum length keeps the gate the selected diode charges after a tap change
* small, so the selector's output is back within about 1 ns.
xmt_a  src_a  bias_a vss    vss sg13_lv_nmos w=17.5u l=0.13u ng=7  $ 35 x the diode, 0.7 mA
xmt_b  src_b  bias_b vss    vss sg13_lv_nmos w=17.5u l=0.13u ng=7

* shared loads
* The converter's slicer needs 0.3 V each side of its trip point at ss,
* -40 C and 1.14 V, which a 0.33 V selector swing did not give at 3.84 GHz.
xrl_p  vdd    y_p    vss    rppd w=2u l=7.5u b=0                   $ 1 kOhm, 0.5 V swing at 3.84 GHz
xrl_n  vdd    y_n    vss    rppd w=2u l=7.5u b=0

* a pair, /2 tap
xma_p  y_n    a_p    src_a  vss sg13_lv_nmos w=6u   l=0.13u ng=6   $ 1 um fingers against gate resistance
xma_n  y_p    a_n    src_a  vss sg13_lv_nmos w=6u   l=0.13u ng=6

* b pair, /4 tap
xmb_p  y_n    b_p    src_b  vss sg13_lv_nmos w=6u   l=0.13u ng=6
xmb_n  y_p    b_n    src_b  vss sg13_lv_nmos w=6u   l=0.13u ng=6

* The switched-off pair couples its input into the output through its
* gate-drain overlap, which moved every other /2 edge by 3 ps at ss_hot.
* The same input is coupled into the other output by gate overlap devices,
* so the feedthrough becomes common mode.
xmca_p y_p    a_p    y_p    vss sg13_lv_nmos w=3u   l=0.13u ng=3   $ drain and source overlap, one pair drain
xmca_n y_n    a_n    y_n    vss sg13_lv_nmos w=3u   l=0.13u ng=3
xmcb_p y_p    b_p    y_p    vss sg13_lv_nmos w=3u   l=0.13u ng=3
xmcb_n y_n    b_n    y_n    vss sg13_lv_nmos w=3u   l=0.13u ng=3

cw_y_p y_p    vss    4f
cw_y_n y_n    vss    4f
.ends outmux
