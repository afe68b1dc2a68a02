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
xmt    tail  ib     vss   vss sg13_lv_nmos w=40u  l=0.26u ng=40    $ 40 x the diode, 0.8 mA
xmi_p  amp_n in_p   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=16    $ steers the tail on 0.2 V per side
xmi_n  amp   in_n   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=16
xrl_p  vdd   amp    vss   rppd w=2u l=12u b=0                      $ 1.6 kOhm, the bias reference's sheet and width
xrl_n  vdd   amp_n  vss   rppd w=2u l=12u b=0
cw_amp   amp   vss  2f
cw_amp_n amp_n vss  2f

* ----------------------------------------------------------------------------
*  Self-biased slicer
* ----------------------------------------------------------------------------

* The amplifier's output level moves with the corner, so it is AC-coupled
* onto an inverter held at its own trip point by a resistor from its output.
* The resistor also sets the mean of n1 to the trip point of the driver, which
* keeps the duty cycle near 50 % when n1 does not reach the rails.
* At ss, -40 C and 1.14 V the two thresholds add up to nearly the supply, so
* the inverter carries only 8 uA at its trip point and has no small-signal
* gain at 4 GHz. It switches only on the large signal, which needs about
* 0.3 V each side of the trip point at its gate and a slicer that is not
* loaded by more than its own width.
xcc    amp   slice  cap_cmim w=9u l=9u                             $ 120 fF, 0.85 of the swing passes
xrs    slice n1     vss   rppd w=0.5u l=40u b=0                    $ 20 kOhm, corner well below 1.7 GHz
xm1_n  n1    slice  vss   vss sg13_lv_nmos w=5.5u l=0.13u ng=11    $ drives the driver at fan-out 1.2
xm1_p  n1    slice  vdd   vdd sg13_lv_pmos w=10u  l=0.13u ng=20

* same slicer on amp_n, so both amplifier outputs carry the same load
xccd   amp_n dummy  cap_cmim w=9u l=9u
xrsd   dummy spare  vss   rppd w=0.5u l=40u b=0
xmd_n  spare dummy  vss   vss sg13_lv_nmos w=5u   l=0.13u ng=10
xmd_p  spare dummy  vdd   vdd sg13_lv_pmos w=10u  l=0.13u ng=20

* ----------------------------------------------------------------------------
*  Driver
* ----------------------------------------------------------------------------

* Fingers of 0.5 um throughout. With 2 to 3 um fingers the gate resistance
* kept n1 and out from switching fully at 4.2 GHz at ss_hot.
xm2_n  out   n1     vss   vss sg13_lv_nmos w=6u   l=0.13u ng=12    $ about 35 fF of flops and gates at 3.84 GHz
xm2_p  out   n1     vdd   vdd sg13_lv_pmos w=12u  l=0.13u ng=24
cw_n1  n1    vss    1f
cw_sp  spare vss    1f
cw_out out   vss    3f
.ends cml2cmos
