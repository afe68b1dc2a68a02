* ============================================================================
*  tspc_div4.sp  TSPC divide-by-4, two ripple stages
* ============================================================================

.subckt tspc_div4 ck out vdd vss

* ----------------------------------------------------------------------------
*  First divide-by-2, clocked by ck
* ----------------------------------------------------------------------------

xm1  n11 q1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1     $ same sizes as tspc_div2, 6x margin at 350 MHz
xm2  x1  ck  n11 vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm3  x1  q1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xm4  y1  ck  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm5  y1  x1  n12 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm6  n12 ck  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

xm7  q1  y1  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm8  q1  ck  n13 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm9  n13 y1  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* clock of the second stage
xm10 ck2 q1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1     $ drives four clock gates
xm11 ck2 q1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Second divide-by-2, clocked by ck2
* ----------------------------------------------------------------------------

xm12 n21 q2  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm13 x2  ck2 n21 vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm14 x2  q2  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xm15 y2  ck2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm16 y2  x2  n22 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm17 n22 ck2 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

xm18 q2  y2  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm19 q2  ck2 n23 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm20 n23 y2  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Output buffer
* ----------------------------------------------------------------------------

xm21 qb2 q2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ skewed as in tspc_div2, q2 rises a stage late
xm22 qb2 q2  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm23 out qb2 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1     $ next flip-flop clock and 5 fF of wire
xm24 out qb2 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

cw_ck2 ck2 vss 1f
cw_out out vss 2f
.ends tspc_div4
