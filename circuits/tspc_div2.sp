* ============================================================================
*  tspc_div2.sp  TSPC divide-by-2 with output buffer
* ============================================================================

.subckt tspc_div2 ck out vdd vss

* ----------------------------------------------------------------------------
*  Flip-flop, output q fed back as data
* ----------------------------------------------------------------------------

* input latch, transparent while ck is low
xm1  n1  q   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1     $ two in series, charge x in half a cycle
xm2  x   ck  n1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm3  x   q   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ unclocked pull-down, minimum

* precharged stage
xm4  y   ck  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm5  y   x   n2  vss sg13_lv_nmos w=1u   l=0.13u ng=1     $ stacked pair discharges y early in ck high
xm6  n2  ck  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* output latch, transparent while ck is high
xm7  q   y   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     $ drives feedback and buffer
xm8  q   ck  n3  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm9  n3  y   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Output buffer
* ----------------------------------------------------------------------------

* q rises two stages after ck and falls after one, so qb is skewed to fall fast
xm10 qb  q   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ weak rise, duty 50 % at 2.1 GHz
xm11 qb  q   vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm12 out qb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1     $ next flip-flop clock and 5 fF of wire
xm13 out qb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

cw_q   q   vss 1f
cw_out out vss 2f
.ends tspc_div2
