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
xmi_p  amp_n in_p   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=4     $ steers 0.5 mA on 0.2 V per side
xmi_n  amp   in_n   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=4
xrl_p  vdd   amp    vss   rppd w=1u l=8u b=0                       $ 1.7 kOhm, 0.7 V swing
xrl_n  vdd   amp_n  vss   rppd w=1u l=8u b=0
cw_amp   amp   vss  2f
cw_amp_n amp_n vss  2f

* ----------------------------------------------------------------------------
*  AC coupling onto the slicer trip point
* ----------------------------------------------------------------------------

* The amplifier's output level moves with the corner, so it is AC-coupled
* and re-biased at the trip point of a replica of the slicer, which then cuts
* the swing at its middle. amp_n carries a dummy slicer to balance the loads.
xrep_n trip  trip   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ slicer replica, 1/6 size
xrep_p trip  trip   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xcr    trip  vss    cap_cmim w=7u l=7u

xcc    amp   slice  cap_cmim w=7u l=7u                             $ 74 fF, 0.9 of the swing passes
xrs    slice trip   vss   rppd w=0.5u l=20u b=0                    $ 10 kOhm, corner near 200 MHz
xccd   amp_n dummy  cap_cmim w=7u l=7u
xrsd   dummy trip   vss   rppd w=0.5u l=20u b=0
xmd_n  spare dummy  vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1
xmd_p  spare dummy  vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=2

* ----------------------------------------------------------------------------
*  Slicer and driver
* ----------------------------------------------------------------------------

xm1_n  n1    slice  vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1     $ slicer, gain at 0.6 V swing
xm1_p  n1    slice  vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=2
xm2_n  out   n1     vss   vss sg13_lv_nmos w=4u   l=0.13u ng=2     $ 10 fF load at 4.2 GHz
xm2_p  out   n1     vdd   vdd sg13_lv_pmos w=8u   l=0.13u ng=4
cw_n1  n1    vss    1f
cw_out out   vss    3f
.ends cml2cmos
