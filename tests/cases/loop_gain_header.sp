* ============================================================================
*  loop_gain_header.sp  stand-in device of the loop gain deck's loads
* ============================================================================

.subckt sg13_lv_nmos d g s b w=1u l=1u
rload d s 100k
.ends sg13_lv_nmos
