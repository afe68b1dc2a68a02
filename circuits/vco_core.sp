* ============================================================================
*  vco_core.sp  complementary LC oscillator core with band bank
* ============================================================================

* Oscillator gain is negative: a higher vctrl inverts more of the varactor
* channel, adds capacitance and lowers the frequency.

.subckt vco_core vctrl vmid band0 band1 band2 ib tank_p tank_n vdd vss

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------

xmb    ib    ib    vss   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1    $ 20 uA diode, mirror unit
xmt    tail  ib    vss   vss  sg13_lv_nmos w=200u l=0.5u  ng=100  $ 100 units, 2 mA, triode at DC

* ----------------------------------------------------------------------------
*  Cross-coupled pairs
* ----------------------------------------------------------------------------

* On the kit's RF form every finger carries extra gate charge. Long fingers
* keep that small, so both model forms put the top band within 50 MHz. The
* PMOS gate sheet is several times the NMOS's, so its fingers stay at 4 um.

xmn_p  tank_p tank_n tail vss sg13_lv_nmos w=56u  l=0.13u ng=7  rfmode=1  $ wide for headroom, 0.6 V VGS at 1 mA
xmn_n  tank_n tank_p tail vss sg13_lv_nmos w=56u  l=0.13u ng=7  rfmode=1
xmp_p  tank_p tank_n vdd  vdd sg13_lv_pmos w=112u l=0.13u ng=28 rfmode=1  $ 2 x NMOS width, symmetric swing
xmp_n  tank_n tank_p vdd  vdd sg13_lv_pmos w=112u l=0.13u ng=28 rfmode=1

* ----------------------------------------------------------------------------
*  Varactors
* ----------------------------------------------------------------------------

* The replica sits at vmid and holds the gates one threshold below it, so the
* C-V step of the varactors stays at vmid over process and temperature. Its
* flicker noise set most of the jitter, so it is 42 fingers of the 0.36 um by
* 0.18 um device it replaces, six in series, which keep that device's narrow,
* short channel and its threshold.
xmr1   rep1  vrep  vmid  vmid sg13_lv_pmos w=2.52u l=0.18u ng=7   $ 7 fingers: vbias within 4 mV of one device
xmr2   rep2  vrep  rep1  vmid sg13_lv_pmos w=2.52u l=0.18u ng=7
xmr3   rep3  vrep  rep2  vmid sg13_lv_pmos w=2.52u l=0.18u ng=7
xmr4   rep4  vrep  rep3  vmid sg13_lv_pmos w=2.52u l=0.18u ng=7
xmr5   rep5  vrep  rep4  vmid sg13_lv_pmos w=2.52u l=0.18u ng=7
xmr6   vrep  vrep  rep5  vmid sg13_lv_pmos w=2.52u l=0.18u ng=7
xms    vrep  ib    vss   vss  sg13_lv_nmos w=0.5u l=10u   ng=1    $ 1/80 of the ib diode, light on vmid

* xrf and xcbias1-3 low-pass the replica and the sink well inside the loop
* bandwidth. The 1.7 pF couplers pass part of a tank common-mode step to the
* gates, and with 20 pF on vbias about an eighth of it reaches them. A larger
* xrf would slow the return of vbias after start-up, which the band search
* sees, so the capacitor carries most of the filtering.
xrf    vrep  vbias vss rppd w=0.5u l=15.75u b=11               $ 100 kOhm, corner near 30 kHz; 12 segments, 197 um in the model
xcbias1 vbias vss  cap_cmim w=74.9u l=59.2u                     $ 20 pF in three plates, each below the largest MIM
xcbias2 vbias vss  cap_cmim w=74.9u l=59.2u
xcbias3 vbias vss  cap_cmim w=74.9u l=59.2u

xcc_p  tank_p gate_p cap_cmim w=56u l=20u                        $ 1.7 pF, 4 x the varactor's top
xcc_n  tank_n gate_n cap_cmim w=56u l=20u
xrg_p  gate_p vbias vss rppd w=0.5u l=2u b=0                     $ 1.2 kOhm: noise at the gates against branch Q
xrg_n  gate_n vbias vss rppd w=0.5u l=2u b=0
xmv_p  vctrl gate_p vctrl vctrl sg13_lv_pmos w=4u l=0.18u ng=1 m=60 rfmode=1  $ short channel for Q, 4 um fingers for the RF form
xmv_n  vctrl gate_n vctrl vctrl sg13_lv_pmos w=4u l=0.18u ng=1 m=60 rfmode=1

* The varactors' second-harmonic charge adds on vctrl, so C3 of the loop
* filter is placed here, one plate beside each varactor, to return it
* locally. With the 1.06 pF of the varactors' own node, C3 is 3.5 pF.
xc3_p  vctrl vss    cap_cmim w=28.3u l=28.3u                     $ 1.2 pF, half of C3
xc3_n  vctrl vss    cap_cmim w=28.3u l=28.3u

* ----------------------------------------------------------------------------
*  Band bank
* ----------------------------------------------------------------------------

* switch nodes sit at vdd while off, so the drain junctions are reverse biased
xib0_1 bandb0 band0  vss vss sg13_lv_nmos w=1u l=0.13u
xib0_2 bandb0 band0  vdd vdd sg13_lv_pmos w=2u l=0.13u
xib0_3 sw0    bandb0 vss vss sg13_lv_nmos w=2u l=0.13u
xib0_4 sw0    bandb0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xib1_1 bandb1 band1  vss vss sg13_lv_nmos w=1u l=0.13u
xib1_2 bandb1 band1  vdd vdd sg13_lv_pmos w=2u l=0.13u
xib1_3 sw1    bandb1 vss vss sg13_lv_nmos w=2u l=0.13u
xib1_4 sw1    bandb1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xib2_1 bandb2 band2  vss vss sg13_lv_nmos w=1u l=0.13u
xib2_2 bandb2 band2  vdd vdd sg13_lv_pmos w=2u l=0.13u
xib2_3 sw2    bandb2 vss vss sg13_lv_nmos w=2u l=0.13u
xib2_4 sw2    bandb2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* The step of about 105 MHz lets eight bands cover the range on both model
* forms at every corner. Each switch grows with its Cm to keep the Q on.
xcm0_p tank_p bank0_p cap_cmim w=7u l=6u                         $ unit Cm 63 fF, 105 MHz step
xcm0_n tank_n bank0_n cap_cmim w=7u l=6u
xms0   bank0_p sw0 bank0_n vss sg13_lv_nmos w=84u l=0.13u ng=42 rfmode=1  $ scaled with Cm, Q on above 50
xrs0_p bank0_p bandb0 vss rppd w=0.5u l=40u b=0                  $ 20 kOhm, off node Q above 100
xrs0_n bank0_n bandb0 vss rppd w=0.5u l=40u b=0

xcm1_p tank_p bank1_p cap_cmim w=7u l=12u
xcm1_n tank_n bank1_n cap_cmim w=7u l=12u
xms1   bank1_p sw1 bank1_n vss sg13_lv_nmos w=168u l=0.13u ng=84 rfmode=1
xrs1_p bank1_p bandb1 vss rppd w=0.5u l=40u b=0
xrs1_n bank1_n bandb1 vss rppd w=0.5u l=40u b=0

xcm2_p tank_p bank2_p cap_cmim w=14u l=12u
xcm2_n tank_n bank2_n cap_cmim w=14u l=12u
xms2   bank2_p sw2 bank2_n vss sg13_lv_nmos w=336u l=0.13u ng=168 rfmode=1
xrs2_p bank2_p bandb2 vss rppd w=0.5u l=40u b=0
xrs2_n bank2_n bandb2 vss rppd w=0.5u l=40u b=0
.ends vco_core
