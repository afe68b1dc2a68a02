* ============================================================================
*  refbuf.sp  reference receiver, two inverters
* ============================================================================

.subckt refbuf ref_in ref_ck vdd vss

* input inverter
xm1 mid ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 mid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output inverter
* 4x input stage: PFD, tspc_div4 and about 100 um of wire
xm3 ref_ck mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm4 ref_ck mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

cw_mid    mid    vss 1f
cw_ref_ck ref_ck vss 10f
.ends refbuf
