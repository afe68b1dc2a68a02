* ============================================================================
*  cml_div2.sp  master-slave CML divide-by-2
* ============================================================================

* ----------------------------------------------------------------------------
*  Latch, tracks while ck is high and holds while ckb is high
* ----------------------------------------------------------------------------

* The clock pair has no tail source under it: three stacked levels leave the
* data pair in triode at 1.14 V. The clock devices are the mirror outputs of
* the ib diode instead, through the AC-coupled gate bias.
.subckt cml_div2_latch d_p d_n ck ckb o_p o_n vdd vss scale=1

* rppd 2 um wide, about 129 Ohm/um plus 35 Ohm of heads
.param rload_l = {(500/scale - 35)/129*1u}

* loads and pairs
xrl_p  vdd   o_p  vss  rppd  w=2u  l={rload_l}  b=0                    $ 500 Ohm / scale
xrl_n  vdd   o_n  vss  rppd  w=2u  l={rload_l}  b=0
xmd_p  o_n   d_p  track vss sg13_lv_nmos w=12u l=0.13u ng=6             $ about 50 uA/um at half the latch current
xmd_n  o_p   d_n  track vss sg13_lv_nmos w=12u l=0.13u ng=6
xmh_p  o_n   o_p  hold  vss sg13_lv_nmos w=12u l=0.13u ng=6             $ regenerates in hold at ss, 125 C, low rppd
xmh_n  o_p   o_n  hold  vss sg13_lv_nmos w=12u l=0.13u ng=6

* clocked current sinks
xmc_t  track ck   vss  vss sg13_lv_nmos w={20u*scale} l=0.13u ng=10     $ 20 x the ib diode at the clock's bias
xmc_h  hold  ckb  vss  vss sg13_lv_nmos w={20u*scale} l=0.13u ng=10

cw_o_p o_p   vss  3f
cw_o_n o_n   vss  3f
.ends cml_div2_latch

* ----------------------------------------------------------------------------
*  Divider
* ----------------------------------------------------------------------------

.subckt cml_div2 ck_p ck_n ib q_p q_n vdd vss scale=1

* clock gate bias from the ib diode
xmb    ib    ib   vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1              $ 20 uA, mirror unit
xrf    ib    vbck vss  rppd  w=0.5u  l=20u  b=0                         $ 10 kOhm, filter with xcb
xcb    vbck  vss  cap_cmim w=7u  l=7u

* clock AC coupling
xcc_p  ck_p  cg_p cap_cmim w=8u  l=8u                                   $ 96 fF, several times the clock gate
xcc_n  ck_n  cg_n cap_cmim w=8u  l=8u
xrg_p  cg_p  vbck vss  rppd  w=0.5u  l=20u  b=0                         $ 10 kOhm, corner near 100 MHz
xrg_n  cg_n  vbck vss  rppd  w=0.5u  l=20u  b=0
cw_cg_p cg_p vss  2f
cw_cg_n cg_n vss  2f

* master tracks on ck_p, slave on ck_n
xmaster q_n  q_p  cg_p cg_n m_p m_n vdd vss cml_div2_latch scale={scale}
xslave  m_p  m_n  cg_n cg_p q_p q_n vdd vss cml_div2_latch scale={scale}
.ends cml_div2
