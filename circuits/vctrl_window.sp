* ============================================================================
*  vctrl_window.sp  window comparator on the control voltage
* ============================================================================

.subckt vctrl_window vctrl vwin_hi vwin_lo ib out_of_window vdd vss

* ----------------------------------------------------------------------------
*  tail currents from ib
* ----------------------------------------------------------------------------
xmbd   ib    ib    vss  vss  sg13_lv_nmos w=2u   l=1u         $ 20 uA diode
xmbh   th    ib    vss  vss  sg13_lv_nmos w=0.5u l=1u         $ 5 uA, high comparator tail
xmbp   pb    ib    vss  vss  sg13_lv_nmos w=0.5u l=1u         $ 5 uA into the PMOS mirror
xmpd   pb    pb    vdd  vdd  sg13_lv_pmos w=2u   l=1u
xmpt   tl    pb    vdd  vdd  sg13_lv_pmos w=2u   l=1u         $ 5 uA, low comparator tail

* ----------------------------------------------------------------------------
*  high comparator, NMOS pair for thresholds near vdd
* ----------------------------------------------------------------------------
* vctrl sits on the diode side, where the drain hardly moves, to keep its
* Miller capacitance small. hb rises while vctrl is above vwin_hi.
xmh1   ha    vctrl   th  vss  sg13_lv_nmos w=0.5u l=0.3u      $ small gate, a few fF on vctrl
xmh2   hb    vwin_hi th  vss  sg13_lv_nmos w=0.5u l=0.3u
xmh3   ha    ha      vdd vdd  sg13_lv_pmos w=2u   l=0.5u
xmh4   hb    ha      vdd vdd  sg13_lv_pmos w=2u   l=0.5u

* ----------------------------------------------------------------------------
*  low comparator, PMOS pair for thresholds near vss
* ----------------------------------------------------------------------------
* lb rises while vctrl is above vwin_lo
xml1   la    vctrl   tl  vdd  sg13_lv_pmos w=0.5u l=0.3u      $ small gate, a few fF on vctrl
xml2   lb    vwin_lo tl  vdd  sg13_lv_pmos w=0.5u l=0.3u
xml3   la    la      vss vss  sg13_lv_nmos w=1u   l=0.5u
xml4   lb    la      vss vss  sg13_lv_nmos w=1u   l=0.5u

* ----------------------------------------------------------------------------
*  second stages
* ----------------------------------------------------------------------------
* Each device is twice its first-stage load and carries twice the load's
* current, so the trip point lies where the pair is balanced. An inverter here
* would trip 100 mV away from that and add tens of mV of offset.
xmh5   h2    hb    vdd  vdd  sg13_lv_pmos w=4u   l=0.5u ng=2  $ 2 x xmh4
xmh6   h2    ib    vss  vss  sg13_lv_nmos w=0.5u l=1u         $ 5 uA
xml5   l2    lb    vss  vss  sg13_lv_nmos w=2u   l=0.5u ng=2  $ 2 x xml4
xml6   l2    pb    vdd  vdd  sg13_lv_pmos w=2u   l=1u         $ 5 uA

* ----------------------------------------------------------------------------
*  logic
* ----------------------------------------------------------------------------
* hin high while vctrl is below vwin_hi
xih1n  h2n   h2    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xih1p  h2n   h2    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xih2n  hin   h2n   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xih2p  hin   h2n   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u

* lin high while vctrl is above vwin_lo
xil1n  lin   l2    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xil1p  lin   l2    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u

* out_of_window = not (hin and lin)
xon1   out_of_window hin  nx   vss  sg13_lv_nmos w=1u l=0.13u
xon2   nx            lin  vss  vss  sg13_lv_nmos w=1u l=0.13u
xop1   out_of_window hin  vdd  vdd  sg13_lv_pmos w=1u l=0.13u
xop2   out_of_window lin  vdd  vdd  sg13_lv_pmos w=1u l=0.13u

* ----------------------------------------------------------------------------
*  wire loads
* ----------------------------------------------------------------------------
cw_vctrl  vctrl          vss  1f                              $ short stub off the control node
cw_out    out_of_window  vss  5f                              $ route to the logic's synchroniser

.ends vctrl_window
