* ============================================================================
*  pfd.sp  precharged flip-flop phase-frequency detector
* ============================================================================

.subckt pfd ref fb up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
*  Reference flip-flop
* ----------------------------------------------------------------------------

* arm node, precharged while ref is low, cleared by reset
xm1  su1  rst  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm2  au   ref  su1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm3  au   rst  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* evaluate on the rising edge of ref
xm4  qu   rstb vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm5  qu   ref  su2  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm6  su2  au   su3  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm7  su3  rstb vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1

* Weak keepers hold both dynamic nodes for the 3.5 ns of a slow cycle, because
* junction leakage at 125 C would otherwise flip them.
xm8  aub  au   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9  aub  au   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xm10 au   aub  vdd  vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xm11 au   aub  vss  vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xm12 qu   upi  vdd  vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xm13 qu   upi  vss  vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* ----------------------------------------------------------------------------
*  Feedback flip-flop
* ----------------------------------------------------------------------------

xm21 sd1  rst  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm22 ad   fb   sd1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm23 ad   rst  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* The feedback stack is wider than the reference stack. It sets qd falling
* earlier by the amount that centres the static offset over the corners.
xm24 qd   rstb vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm25 qd   fb   sd2  vss sg13_lv_nmos w=2.9u  l=0.13u ng=1
xm26 sd2  ad   sd3  vss sg13_lv_nmos w=2.9u  l=0.13u ng=1
xm27 sd3  rstb vss  vss sg13_lv_nmos w=2.9u  l=0.13u ng=1

xm28 adb  ad   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm29 adb  ad   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xm30 ad   adb  vdd  vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xm31 ad   adb  vss  vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xm32 qd   dni  vdd  vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xm33 qd   dni  vss  vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* ----------------------------------------------------------------------------
*  Reset
* ----------------------------------------------------------------------------

* internal up and dn, the only load on the precharged nodes besides the
* output stages
xm40 upi  qu   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm41 upi  qu   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm42 dni  qd   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm43 dni  qd   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* The nand drives the reset line with no delay chain. The pulse is set by
* upi, the nand and the precharge of qu, which is enough for the pump
* switches to settle and short enough to keep the overlap charge small.
xm44 rstb upi  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm45 rstb dni  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm46 rstb upi  sr   vss sg13_lv_nmos w=3u   l=0.13u ng=2  $ stacked, 1.5x
xm47 sr   dni  vss  vss sg13_lv_nmos w=3u   l=0.13u ng=2
xm56 rst  rstb vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ four 1u arm gates
xm57 rst  rstb vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Complementary outputs
* ----------------------------------------------------------------------------

* db falls through a strong NMOS, so the source pulse ends with the rise of
* qd at every corner. A 0.5u pull-down made it end 26 ps later at ss_hot than
* at ff_cold, which moved the static offset by the same amount.
* The true output goes through an always-on transmission gate that matches
* the second inverter of the complement. In pll_core up and upb drive the
* sink switches and dn and dnb the source switches, so up and upb rise fast
* and dn and dnb fall fast. Each switch pair then closes the new path before
* opening the old one, since the switch sources sit near cp_out and a
* mid-rail crossing would open both and collapse the cascode drain.
xm60 ua   qu   vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ up rises fast
xm61 ua   qu   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm62 up   vdd  ua   vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm63 up   vss  ua   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm64 ub   qu   vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=2  $ upb falls early, sink on
xm65 ub   qu   vss  vss sg13_lv_nmos w=0.7u l=0.13u ng=1  $ upb rises late, sink off
xm66 upb  ub   vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm67 upb  ub   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The dnb pull-up ends the source pulse. At 1u its rise slowed most at ss
* and -40 C, and the static offset at vmid read +26 ps there against -5 ps
* at ff_cold. At 2u the ss_cold offset reads +16 ps.
xm70 da   qd   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm71 da   qd   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ dn falls fast
xm72 dn   vdd  da   vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm73 dn   vss  da   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm74 db   qd   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm75 db   qd   vss  vss sg13_lv_nmos w=4u   l=0.13u ng=1  $ strong, see the note above
xm76 dnb  db   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ source off early, see above
xm77 dnb  db   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1

cw_rst  rst  vss 2f
cw_rstb rstb vss 2f
cw_up   up   vss 3f
cw_upb  upb  vss 3f
cw_dn   dn   vss 3f
cw_dnb  dnb  vss 3f
.ends pfd
