* ============================================================================
*  tspc_div6.sp  TSPC divide-by-3 and divide-by-2, self-correcting
* ============================================================================

.subckt tspc_div6 ck out vdd vss

* ----------------------------------------------------------------------------
*  Divide-by-3, p <= nand(p, q) and q <= p
* ----------------------------------------------------------------------------

* The cycle is (p, q) = 11, 01, 10. The one state outside it, 00, goes to 10
* on the next edge, so no reset is needed.

* flip-flop p, nand gate in its input latch
xm1  xp  p   np1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     $ nand keeps two PMOS in series, not three
xm2  xp  q   np1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm3  np1 ck  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=2     $ shared by both inputs, charges xp at 3.7 GHz ss_hot
xm4  xp  p   np2 vss sg13_lv_nmos w=1u   l=0.13u ng=1     $ stacked pair, twice the minimum
xm5  np2 q   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

xm6  yp  ck  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm7  yp  xp  np3 vss sg13_lv_nmos w=1u   l=0.13u ng=1     $ discharges yp early in ck high
xm8  np3 ck  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

xm9  p   yp  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     $ p loads its own nand and the pb inverter
xm10 p   ck  np4 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm11 np4 yp  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* inverter, data of q and clock of the divide-by-2
xm12 pb  p   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=2     $ drives q data and four divide-by-2 clock gates
xm13 pb  p   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* flip-flop q
xm14 nq1 pb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm15 xq  ck  nq1 vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm16 xq  pb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ unclocked pull-down, minimum

xm17 yq  ck  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm18 yq  xq  nq2 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm19 nq2 ck  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

xm20 q   yq  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm21 q   ck  nq3 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm22 nq3 yq  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Divide-by-2, clocked by pb
* ----------------------------------------------------------------------------

xm23 n21 h   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1     $ runs at a third of ck, sizes of tspc_div2
xm24 x2  pb  n21 vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm25 x2  h   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xm26 y2  pb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm27 y2  x2  n22 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm28 n22 pb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

xm29 h   y2  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm30 h   pb  n23 vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm31 n23 y2  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Output buffer
* ----------------------------------------------------------------------------

xm32 hb  h   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ skewed, h rises a stage later than it falls
xm33 hb  h   vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm34 out hb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1     $ pfd fb input, tspc_div4 clock and wire
xm35 out hb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

cw_p   p   vss 1f
cw_pb  pb  vss 1f
cw_out out vss 2f
.ends tspc_div6
