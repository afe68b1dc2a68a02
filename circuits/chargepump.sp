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
* to cp_out or to the dummy node, which the amplifier holds at cp_out, so the
* cascode drains barely move and little charge is shared with cp_out.
* cascode 6x the reference unit, exact at trim 011
xm76 cn    vcn   mn   vss sg13_lv_nmos w=30u  l=0.5u ng=6
* The switches' thresholds follow cn and cpn over the window, which bends the
* static offset from the ends to the middle. With 4u NMOS and 8u PMOS switches
* it bent by 19 ps at tt, with these by 5 ps.
xm74 cp_out dn   cn   vss sg13_lv_nmos w=1u   l=0.13u ng=2
xm75 dum   dnb   cn   vss sg13_lv_nmos w=1u   l=0.13u ng=2

* ----------------------------------------------------------------------------
*  Source
* ----------------------------------------------------------------------------

xm80 mp    gpf   vdd  vdd sg13_lv_pmos w=72u  l=2u   ng=12
xm81 mp    gp0   vdd  vdd sg13_lv_pmos w=24u  l=2u   ng=4
xm82 mp    gp1   vdd  vdd sg13_lv_pmos w=48u  l=2u   ng=8
xm83 mp    gp2   vdd  vdd sg13_lv_pmos w=96u  l=2u   ng=16

xm86 cpn   vcp   mp   vdd sg13_lv_pmos w=72u  l=0.5u ng=12
xm84 cp_out upb  cpn  vdd sg13_lv_pmos w=4u   l=0.13u ng=4  $ at 2u the top read -8.6 ps at tt
xm85 dum   up    cpn  vdd sg13_lv_pmos w=4u   l=0.13u ng=4

* ----------------------------------------------------------------------------
*  Dummy node amplifier
* ----------------------------------------------------------------------------

* Two-stage unity-gain amplifier from cp_out to dum. The NMOS and PMOS pairs
* (5 uA tails) work in weak inversion, so at 1.14 V and -40 C on ss devices
* their input ranges overlap around mid-rail and together cover 0.345 to
* 0.795 V. The PMOS pair's current difference is mirrored onto x, where the
* NMOS pair's mirror output sums it, so one output stage serves both pairs.
* dum within 0.5 mV of cp_out over the window, 0.2 mV/uA of load, phase
* margin 58 to 102 degrees at the four corners.

* nmos pair
xm90  tn    ib_cp  vss  vss sg13_lv_nmos w=5u   l=2u ng=1  $ 5 uA
xm91  na    dum    tn   vss sg13_lv_nmos w=20u  l=1u ng=4
xm92  x     cp_out tn   vss sg13_lv_nmos w=20u  l=1u ng=4
xm93  na    na     vdd  vdd sg13_lv_pmos w=12u  l=1u ng=2
xm94  x     na     vdd  vdd sg13_lv_pmos w=12u  l=1u ng=2

* pmos pair, each in its own well tied to tp for the headroom of its VSG
xm95  tp    pd     vdd  vdd sg13_lv_pmos w=6u   l=1u ng=1  $ 5 uA
xm96  pc    cp_out tp   tp  sg13_lv_pmos w=40u  l=1u ng=8
xm97  pf    dum    tp   tp  sg13_lv_pmos w=40u  l=1u ng=8
xm98  pc    pc     vss  vss sg13_lv_nmos w=5u   l=2u ng=1
xm99  pf    pf     vss  vss sg13_lv_nmos w=5u   l=2u ng=1

* pmos pair's difference onto x
xm100 x     pf     vss  vss sg13_lv_nmos w=5u   l=2u ng=1
xm101 pm    pc     vss  vss sg13_lv_nmos w=5u   l=2u ng=1
xm102 pm    pm     vdd  vdd sg13_lv_pmos w=12u  l=1u ng=2
xm103 x     pm     vdd  vdd sg13_lv_pmos w=12u  l=1u ng=2

* Output stage, 20 uA. xm104 has the current density of xm93, so x rests at
* the level of na and the NMOS pair carries no systematic offset.
xm104 dum   x      vdd  vdd sg13_lv_pmos w=96u  l=1u ng=8
xm105 dum   ib_cp  vss  vss sg13_lv_nmos w=20u  l=2u ng=4

* Miller compensation, 7.7 kOhm nulling resistor
xr3   x     xz     vss  rppd w=1u l=30u b=0
xc4   xz    dum    cap_cmim w=28u l=28u

xc3   dum   vss    cap_cmim w=20u l=20u

.ends chargepump
