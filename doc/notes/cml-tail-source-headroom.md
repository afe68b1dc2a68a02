# CML latch with a tail source has no headroom at 1.14 V

The first cml_div2 stacked three levels: the resistive load, the data and hold pairs, the clock pair and an NMOS
tail source mirrored from ib. At ss_hot the tail node sat at 0.13 to 0.17 V, so the tail source was in triode and
the latch current fell from 1.2 mA to about 1 mA. The data pair no longer switched fully, the output swing fell to
0.26 V and the second stage stopped dividing. At tt the first stage divided only near its self-resonance.

The cause is the threshold of sg13_lv_nmos at 0.13 um length. The reverse short-channel effect makes it higher than
at 0.26 um (18 uA/um against 35 uA/um at VGS 0.6 V, VDS 0.6 V, tt), so a data device needs 0.8 to 0.9 V of VGS at
CML current densities. That leaves about 0.25 V for the clock switch and the tail together.

The tail source was removed. The clock devices are now the current sinks, mirrored from the ib diode (same length
and finger width) through the AC-coupled gate bias. The latch current now grows with the clock amplitude: the first
stage draws 2.9 mA at tt with a 0.6 V tank swing and 3.4 mA with 1.0 V, above its 2.5 mA budget.
