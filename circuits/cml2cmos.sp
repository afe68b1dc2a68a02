* ============================================================================
*  cml2cmos.sp  CML to CMOS clock converter
* ============================================================================

.subckt cml2cmos in_p in_n ib out vdd vss

* ----------------------------------------------------------------------------
*  Differential amplifier
* ----------------------------------------------------------------------------

* Resistive loads give equal rise and fall on both outputs. A mirror load
* was tried first and its slow rising edge skewed the duty cycle at ss_hot.
xmb    ib    ib     vss   vss sg13_lv_nmos w=1u   l=0.26u ng=1     $ 20 uA diode, mirror unit
xmt    tail  ib     vss   vss sg13_lv_nmos w=25u  l=0.26u ng=25    $ 25 x the diode, 0.5 mA
xmi_p  amp_n in_p   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=16    $ steers 0.5 mA on 0.2 V per side
xmi_n  amp   in_n   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=16
xrl_p  vdd   amp    vss   rppd w=1u l=8u b=0                       $ 1.7 kOhm, 0.6 V swing at tt
xrl_n  vdd   amp_n  vss   rppd w=1u l=8u b=0
cw_amp   amp   vss  2f
cw_amp_n amp_n vss  2f

* ----------------------------------------------------------------------------
*  Self-biased slicer
* ----------------------------------------------------------------------------

* The amplifier's output level moves with the corner, so it is AC-coupled
* onto an inverter held at its own trip point by a resistor from its output.
* The resistor also sets the mean of n1 to the trip point of the driver, which
* keeps the duty cycle near 50 % when n1 does not reach the rails.
xcc    amp   slice  cap_cmim w=7u l=7u                             $ 74 fF, 0.9 of the swing passes
xrs    slice n1     vss   rppd w=0.5u l=40u b=0                    $ 20 kOhm, corner well below 1.7 GHz
xm1_n  n1    slice  vss   vss sg13_lv_nmos w=3u   l=0.13u ng=6     $ gain at 0.5 V swing, light load on amp
xm1_p  n1    slice  vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=12

* same slicer on amp_n, so both amplifier outputs carry the same load
xccd   amp_n dummy  cap_cmim w=7u l=7u
xrsd   dummy spare  vss   rppd w=0.5u l=40u b=0
xmd_n  spare dummy  vss   vss sg13_lv_nmos w=3u   l=0.13u ng=6
xmd_p  spare dummy  vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=12

* ----------------------------------------------------------------------------
*  Driver
* ----------------------------------------------------------------------------

* Fingers of 0.5 um throughout. With 2 to 3 um fingers the gate resistance
* kept n1 and out from switching fully at 4.2 GHz at ss_hot.
xm2_n  out   n1     vss   vss sg13_lv_nmos w=4u   l=0.13u ng=8     $ 10 fF load at 4.2 GHz
xm2_p  out   n1     vdd   vdd sg13_lv_pmos w=8u   l=0.13u ng=16
cw_n1  n1    vss    1f
cw_sp  spare vss    1f
cw_out out   vss    3f
.ends cml2cmos
