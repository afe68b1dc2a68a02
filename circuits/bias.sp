* ============================================================================
*  bias.sp  beta multiplier, resistor references and vmid
* ============================================================================

.subckt bias hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+ vmid vwin_hi vwin_lo vdd vss

* ----------------------------------------------------------------------------
*  beta multiplier, 10 uA a branch
* ----------------------------------------------------------------------------
* long L on every mirror device for output resistance
xmp1   vbn  vbp  vdd  vdd  sg13_lv_pmos w=8u  l=2u ng=2       $ unit PMOS, 10 uA
xmp2   vbp  vbp  vdd  vdd  sg13_lv_pmos w=8u  l=2u ng=2
xmn1   vbn  vbn  vss  vss  sg13_lv_nmos w=4u  l=2u ng=2       $ unit NMOS, 10 uA
xmn2   vbp  vbn  ns   vss  sg13_lv_nmos w=16u l=2u ng=8       $ K = 4
xrs    ns   vss  vss  rppd w=1u l=37.6u b=0

* start-up
* ms1 keeps s high while the core is off, so ms3 pulls vbp down. Once vbn
* rises, ms2 holds s near vss and ms3 is off.
xms1   s    vss  vdd  vdd  sg13_lv_pmos w=0.5u l=20u          $ about 1 uA pull-up
xms2   s    vbn  vss  vss  sg13_lv_nmos w=4u   l=1u           $ sinks well above ms1
xms3   vbp  s    vss  vss  sg13_lv_nmos w=1u   l=1u

* ----------------------------------------------------------------------------
*  window comparator current from the beta multiplier, 20 uA
* ----------------------------------------------------------------------------
xmwin  ib_win     vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* ----------------------------------------------------------------------------
*  reference dividers
* ----------------------------------------------------------------------------
* unit section about 1 kOhm (w=2u l=7.6u), so vmid sees 4 kOhm
* vwin taps at 5/16 and 11/16 of vdd, which is vmid -/+ 0.225 V at 1.2 V
* The varactor replica of the core draws 0.4 to 0.7 uA from vmid. The divider
* is kept this low so that vmid moves by under 3 mV when hold falls.
xrd1   vss     d1      vss rppd w=2u l=7.6u b=0
xrd2   d1      d2      vss rppd w=2u l=7.6u b=0
xrd3   d2      d3      vss rppd w=2u l=7.6u b=0
xrd4   d3      d4      vss rppd w=2u l=7.6u b=0
xrd5   d4      vwin_lo vss rppd w=2u l=7.6u b=0
xrd6   vwin_lo d6      vss rppd w=2u l=7.6u b=0
xrd7   d6      d7      vss rppd w=2u l=7.6u b=0
xrd8   d7      vmid    vss rppd w=2u l=7.6u b=0
xrd9   vmid    d9      vss rppd w=2u l=7.6u b=0
xrd10  d9      d10     vss rppd w=2u l=7.6u b=0
xrd11  d10     vwin_hi vss rppd w=2u l=7.6u b=0
xrd12  vwin_hi d12     vss rppd w=2u l=7.6u b=0
xrd13  d12     d13     vss rppd w=2u l=7.6u b=0
xrd14  d13     d14     vss rppd w=2u l=7.6u b=0
xrd15  d14     d15     vss rppd w=2u l=7.6u b=0
xrd16  d15     vdd     vss rppd w=2u l=7.6u b=0

* separate vdd/2 for the amplifiers, so the vmid load never moves it
xrf1   vss     f1      vss rppd w=1u l=77.6u b=0
xrf2   f1      f2      vss rppd w=1u l=77.6u b=0
xrf3   f2      f3      vss rppd w=1u l=77.6u b=0
xrf4   f3      vref    vss rppd w=1u l=77.6u b=0
xrf5   vref    f5      vss rppd w=1u l=77.6u b=0
xrf6   f5      f6      vss rppd w=1u l=77.6u b=0
xrf7   f6      f7      vss rppd w=1u l=77.6u b=0
xrf8   f7      vdd     vss rppd w=1u l=77.6u b=0
xcref  vref    vss     cap_cmim w=10u l=10u                   $ 150 fF, quiets the OTA inputs

* ----------------------------------------------------------------------------
*  pump reference, vdd/2 over 60 kOhm
* ----------------------------------------------------------------------------
* The ten sections are rppd of R1's width and sheet, so Icp*R1 follows only
* vdd. Their length stays at 6.0 kOhm a section, which sets Icp to 60 uA.
xmcpt  cpt   vbn   vss  vss sg13_lv_nmos w=2u l=2u            $ 5 uA tail
xmcp1  cpa   vx    cpt  vss sg13_lv_nmos w=4u l=1u ng=2
xmcp2  gcp   vref  cpt  vss sg13_lv_nmos w=4u l=1u ng=2
xmcp3  cpa   cpa   vdd  vdd sg13_lv_pmos w=2u l=1u
xmcp4  gcp   cpa   vdd  vdd sg13_lv_pmos w=2u l=1u
xmcpx  vx    gcp   vdd  vdd sg13_lv_pmos w=8u l=2u ng=2       $ pass device, unit PMOS
xmcpo  ib_cp gcp   vdd  vdd sg13_lv_pmos w=8u l=2u ng=2       $ 1:1 to the pump
xccp   gcp   cz    cap_cmim w=26u l=26u                       $ Miller, splits the vx pole
xrcz   cz    vx    vss rppd w=1u l=38.6u b=0                  $ 10 kOhm, moves the zero into the LHP
xrr1   vx    r1    vss rppd w=1u l=23.08u b=0
xrr2   r1    r2    vss rppd w=1u l=23.08u b=0
xrr3   r2    r3    vss rppd w=1u l=23.08u b=0
xrr4   r3    r4    vss rppd w=1u l=23.08u b=0
xrr5   r4    r5    vss rppd w=1u l=23.08u b=0
xrr6   r5    r6    vss rppd w=1u l=23.08u b=0
xrr7   r6    r7    vss rppd w=1u l=23.08u b=0
xrr8   r7    r8    vss rppd w=1u l=23.08u b=0
xrr9   r8    r9    vss rppd w=1u l=23.08u b=0
xrr10  r9    vss   vss rppd w=1u l=23.08u b=0

* ----------------------------------------------------------------------------
*  CML reference, vdd/2 over 60 kOhm of the loads' rppd
* ----------------------------------------------------------------------------
* The CML and converter loads are rppd 2 um wide. The ten sections here have
* the same width and sheet, so every stage's swing I*Rload is vdd/2 times a
* resistor ratio and holds over mobility, temperature and the resistor corner.
* The loop is the pump reference's and starts with it from the beta tail.
xmlt   lt    vbn   vss  vss sg13_lv_nmos w=2u l=2u            $ 5 uA tail
xmll1  lla   vy    lt   vss sg13_lv_nmos w=4u l=1u ng=2
xmll2  gml   vref  lt   vss sg13_lv_nmos w=4u l=1u ng=2
xmll3  lla   lla   vdd  vdd sg13_lv_pmos w=2u l=1u
xmll4  gml   lla   vdd  vdd sg13_lv_pmos w=2u l=1u
xmlx   vy    gml   vdd  vdd sg13_lv_pmos w=8u l=2u ng=2       $ pass device, unit PMOS, 10 uA
xcml   gml   cy    cap_cmim w=26u l=26u                       $ Miller, splits the vy pole
xrcy   cy    vy    vss rppd w=1u l=38.6u b=0                  $ 10 kOhm, moves the zero into the LHP
xrl1   vy    l1    vss rppd w=2u l=46.24u b=0                 $ 6 kOhm a section
xrl2   l1    l2    vss rppd w=2u l=46.24u b=0
xrl3   l2    l3    vss rppd w=2u l=46.24u b=0
xrl4   l3    l4    vss rppd w=2u l=46.24u b=0
xrl5   l4    l5    vss rppd w=2u l=46.24u b=0
xrl6   l5    l6    vss rppd w=2u l=46.24u b=0
xrl7   l6    l7    vss rppd w=2u l=46.24u b=0
xrl8   l7    l8    vss rppd w=2u l=46.24u b=0
xrl9   l8    l9    vss rppd w=2u l=46.24u b=0
xrl10  l9    vss   vss rppd w=2u l=46.24u b=0

* 20 uA outputs, two pass units each
xmdv1  ib_div1    gml vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmdv2  ib_div2    gml vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmcfb  ib_c2c_fb  gml vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmcou  ib_c2c_out gml vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmmux  ib_mux     gml vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* ----------------------------------------------------------------------------
*  oscillator tail reference, 20 uA
* ----------------------------------------------------------------------------
* Most of ib_vco copies the pump reference, which is flat in temperature, and
* 15 % comes from the beta multiplier. That rising share cancels the core's own
* upward drift when hot, which keeps the oscillator within 20 MHz from -40 to
* 125 C. A plain beta-multiplier copy moved it by 100 to 170 MHz.
xmvco  ib_vco gcp  vdd  vdd sg13_lv_pmos w=13.6u l=2u ng=4      $ 1.7 pump units, 17 uA
xmvcb  ib_vco vbp  vdd  vdd sg13_lv_pmos w=2.4u  l=2u ng=1      $ 0.3 beta units, 3 uA

* ----------------------------------------------------------------------------
*  vmid buffer, on only while hold is high
* ----------------------------------------------------------------------------
* Class A on purpose, because the sink runs only during hold. The sink sets
* the slew rate when C1 starts above vmid.
xmbt   bt    vbn   vss  vss sg13_lv_nmos w=16u l=2u ng=8      $ 40 uA tail
xmbs   bts   hold  bt   vss sg13_lv_nmos w=4u  l=0.13u        $ enable
xmb1   ba    vmid  bts  vss sg13_lv_nmos w=4u  l=1u ng=2
xmb2   ga    vref  bts  vss sg13_lv_nmos w=4u  l=1u ng=2
xmb3   ba    ba    vdd  vdd sg13_lv_pmos w=10u l=1u ng=2      $ VSG near xmbo's, offset under 1 mV
xmb4   ga    ba    vdd  vdd sg13_lv_pmos w=10u l=1u ng=2
xmbu   ga    hold  vdd  vdd sg13_lv_pmos w=1u  l=0.13u        $ off while hold is low
xmbo   vmid  ga    vdd  vdd sg13_lv_pmos w=24u l=0.13u ng=12  $ C1 charge current plus the sink
xmbk   bk    vbn   vss  vss sg13_lv_nmos w=40u l=1u ng=20     $ sink, 0.16 mA at tt
xmbe   vmid  hold  bk   vss sg13_lv_nmos w=20u l=0.13u ng=10  $ enable
xcb    ga    bz    cap_cmim w=16u l=16u                       $ Miller
xrbz   bz    vmid  vss rppd w=1u l=3.6u b=0                   $ 1 kOhm, LHP zero
xcmid  vmid  vss   cap_cmim w=52u l=52u                       $ 4 pF, filters divider noise

* ----------------------------------------------------------------------------
*  wire loads
* ----------------------------------------------------------------------------
cw_vbp   vbp   vss 10f                                        $ gate line across four mirrors
cw_gml   gml   vss 20f                                        $ gate line across six mirrors
cw_vbn   vbn   vss 10f
cw_vmid  vmid  vss 30f                                        $ runs to the filter and the core
cw_gcp   gcp   vss 5f
cw_ibcp  ib_cp vss 10f                                        $ to the pump

.ends bias
