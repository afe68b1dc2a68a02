* ============================================================================
*  chargepump.sp  wide-swing cascode pump with steering switches
* ============================================================================

.subckt chargepump up upb dn dnb trim0 trim1 trim2 en ib_cp cp_out vdd vss

* ----------------------------------------------------------------------------
*  Reference and cascode bias
* ----------------------------------------------------------------------------

* The units that set the up and down currents are 10u/2u (NMOS) and 24u/2u
* (PMOS) for 10 uA, four times the area of a 5u/1u unit, so the two currents
* match within about 1.5 % (one sigma). With 5u/1u units one mismatch sample
* differed by 6 %.
* bias branches, 10 uA each, mirrored from the reference below
xm2  pd    ib_cp vss  vss sg13_lv_nmos w=10u  l=2u   ng=2
xm3  pd    pd    vdd  vdd sg13_lv_pmos w=12u  l=1u   ng=2
xm4  vcp   ib_cp vss  vss sg13_lv_nmos w=10u  l=2u   ng=2
xm5  vcn   pd    vdd  vdd sg13_lv_pmos w=12u  l=1u   ng=2

* Cascode gates sit one unit VGS plus 150 mV (15 kOhm at 10 uA) from the
* rail, so the mirrors keep 150 mV of VDS down to 0.345 V at cp_out.
xm7  vcn   vcn   sn   vss sg13_lv_nmos w=5u   l=0.5u ng=1
xr1  sn    vss   vss  rppd w=1u l=58.1u b=0
xm8  vcp   vcp   sp   vdd sg13_lv_pmos w=12u  l=0.5u ng=2
xr2  vdd   sp    vss  rppd w=1u l=58.1u b=0

* ib_cp enters a cascoded diode, the low-voltage cascode reference, so the
* sink copies it with no mirror in between
xm10 ib_cp vcn   nr2  vss sg13_lv_nmos w=5u   l=0.5u ng=1
xm12 nr2   ib_cp vss  vss sg13_lv_nmos w=10u  l=2u   ng=2

* NMOS unit feeding the PMOS reference, so up and dn share one source
xm13 vbp   vcn   nr4  vss sg13_lv_nmos w=5u   l=0.5u ng=1
xm15 nr4   ib_cp vss  vss sg13_lv_nmos w=10u  l=2u   ng=2

* PMOS low-voltage cascode reference
xm16 vbp   vcp   pr2  vdd sg13_lv_pmos w=12u  l=0.5u ng=2
xm18 pr2   vbp   vdd  vdd sg13_lv_pmos w=24u  l=2u   ng=4

xc1  vcn   vss   cap_cmim w=10u l=10u
xc2  vdd   vcp   cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
*  Trim and enable
* ----------------------------------------------------------------------------

xm20 enb   en    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm21 enb   en    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xm22 off0  trim0 vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm23 off0  en    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm24 off0  trim0 st0  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm25 st0   en    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm26 on0   off0  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm27 on0   off0  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xm28 off1  trim1 vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm29 off1  en    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm30 off1  trim1 st1  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm31 st1   en    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm32 on1   off1  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm33 on1   off1  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xm34 off2  trim2 vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm35 off2  en    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm36 off2  trim2 st2  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm37 st2   en    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm38 on2   off2  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm39 on2   off2  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Each segment's mirror gates pass the bias through a transmission gate or
* are tied to their rail, so the off segments add no VDS drop.
xm40 gnf   en    ib_cp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm41 gnf   enb   ib_cp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm42 gnf   enb   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm43 gpf   en    vbp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm44 gpf   enb   vbp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm45 gpf   en    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

xm46 gn0   on0   ib_cp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm47 gn0   off0  ib_cp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm48 gn0   off0  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm49 gp0   on0   vbp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm50 gp0   off0  vbp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm51 gp0   on0   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

xm52 gn1   on1   ib_cp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm53 gn1   off1  ib_cp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm54 gn1   off1  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm55 gp1   on1   vbp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm56 gp1   off1  vbp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm57 gp1   on1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

xm58 gn2   on2   ib_cp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm59 gn2   off2  ib_cp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm60 gn2   off2  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm61 gp2   on2   vbp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm62 gp2   off2  vbp  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm63 gp2   on2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
*  Sink
* ----------------------------------------------------------------------------

* mirror segments of 3, 1, 2 and 4 units (10 uA each)
xm70 mn    gnf   vss  vss sg13_lv_nmos w=30u  l=2u   ng=6
xm71 mn    gn0   vss  vss sg13_lv_nmos w=10u  l=2u   ng=2
xm72 mn    gn1   vss  vss sg13_lv_nmos w=20u  l=2u   ng=4
xm73 mn    gn2   vss  vss sg13_lv_nmos w=40u  l=2u   ng=8

* The cascodes carry their current all the time and the switches steer it
* to cp_out or to the dummy node, which the buffer holds at cp_out, so the
* cascode drains barely move and little charge is shared with cp_out.
* cascode 6x the reference unit, exact at trim 011
xm76 cn    vcn   mn   vss sg13_lv_nmos w=30u  l=0.5u ng=6
xm74 cp_out dn   cn   vss sg13_lv_nmos w=4u   l=0.13u ng=4  $ gm keeps cn still at edges
xm75 dum   dnb   cn   vss sg13_lv_nmos w=4u   l=0.13u ng=4

* ----------------------------------------------------------------------------
*  Source
* ----------------------------------------------------------------------------

xm80 mp    gpf   vdd  vdd sg13_lv_pmos w=72u  l=2u   ng=12
xm81 mp    gp0   vdd  vdd sg13_lv_pmos w=24u  l=2u   ng=4
xm82 mp    gp1   vdd  vdd sg13_lv_pmos w=48u  l=2u   ng=8
xm83 mp    gp2   vdd  vdd sg13_lv_pmos w=96u  l=2u   ng=16

xm86 cpn   vcp   mp   vdd sg13_lv_pmos w=72u  l=0.5u ng=12
xm84 cp_out upb  cpn  vdd sg13_lv_pmos w=8u   l=0.13u ng=4  $ 2x the nmos, same gm
xm85 dum   up    cpn  vdd sg13_lv_pmos w=8u   l=0.13u ng=4

* ----------------------------------------------------------------------------
*  Dummy node buffer
* ----------------------------------------------------------------------------

* Two five-transistor followers from cp_out to dum in parallel. Both input
* pairs run in weak inversion (VGS 0.33 to 0.37 V NMOS, 0.46 V PMOS at
* ss_cold), so their input ranges overlap around mid-rail. Each is a single
* stage with its one high-impedance node at dum.

* tail bias, about 3 uA each at a third of the reference's density
xm100 gtn  pd     vdd  vdd sg13_lv_pmos w=3u   l=1u   ng=1
xm101 gtn  gtn    vss  vss sg13_lv_nmos w=10u  l=2u   ng=2
xm102 gtp  ib_cp  vss  vss sg13_lv_nmos w=2.5u l=2u   ng=1
xm103 gtp  gtp    vdd  vdd sg13_lv_pmos w=12u  l=1u   ng=2

* NMOS-input follower, full tail from about 0.45 V up at ss_cold
* The 20 uA tail is wide and biased at low density, so it keeps its current
* down to about 0.1 V across it.
xm90  tn   gtn    vss  vss sg13_lv_nmos w=60u  l=2u   ng=12
xm91  a1   cp_out tn   vss sg13_lv_nmos w=20u  l=0.5u ng=4
xm92  n2   dum    tn   vss sg13_lv_nmos w=20u  l=0.5u ng=4
xm93  a1   a1     vdd  vdd sg13_lv_pmos w=36u  l=1u   ng=6
xm94  dum  a1     vdd  vdd sg13_lv_pmos w=36u  l=1u   ng=6   $ wide for VSD at the top

* Drain-induced threshold shift in the pair tilts each follower's offset by
* 20 to 40 mV per volt of dum away from its diode node, and longer pairs
* barely reduce it.
* xm104 (gate at vdd) holds the drain of xm92 near a1 once dum rises past
* it, which flattens the top of the window, and xm105 does the same for xm97
* at the bottom.
xm104 dum  vdd    n2   vss sg13_lv_nmos w=5u   l=0.5u ng=1

* PMOS-input follower, full tail up to about 0.62 V at ss_cold
* The pair stands in a well of its own tied to tp, which removes its body
* effect and bootstraps its gate-to-well capacitance off cp_out.
xm95  tp   gtp    vdd  vdd sg13_lv_pmos w=96u  l=1u   ng=16
xm96  b1   cp_out tp   tp  sg13_lv_pmos w=40u  l=0.5u ng=8
xm97  p2   dum    tp   tp  sg13_lv_pmos w=40u  l=0.5u ng=8
xm105 dum  vss    p2   vdd sg13_lv_pmos w=10u  l=0.5u ng=2
xm98  b1   b1     vss  vss sg13_lv_nmos w=12u  l=1u   ng=2
xm99  dum  b1     vss  vss sg13_lv_nmos w=12u  l=1u   ng=2

xc3   dum  vss    cap_cmim w=20u l=20u

.ends chargepump
