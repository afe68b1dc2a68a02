# Control-voltage ripple at twice the oscillator frequency

C3 of the loop filter is placed in vco_core, as two cap_cmim plates of 1.2 pF from vctrl to vss, one beside
each varactor. The varactors' second-harmonic charge then returns to vss inside the core, and no longer
through the wire to the filter block. The filter keeps R1, C1, C2, R3 and the hold switches. C2 and R3 are
re-planned so that the shunt that R1 sees and the third pole stay where the loop wants them.

## 1 Failing case

In the whole-deck transistor run of the loop bench at tt, vctrl carried 12.7 mV at 15 GHz (26.6 mV peak to
peak). The two varactors' source, drain and n-well form vctrl, and their second-harmonic charge adds there. The
core had no capacitor on that node, and C3 (0.8 pF) sat in the filter block behind its wiring.

The loop bench now prints this ripple as tran_vctrl_ripple_2f0_mv. It is the amplitude of the 2f0 component of
v(vctrl), from an exact Fourier integral over the whole oscillator cycles between the first and the step edge of
the reference cycles before the step, with the period taken from the tank's rising crossings. On the design
before the change it reads 10.33 mV (loop bench at tt, band 0 at 7.499 GHz, schematic with the extracted core),
with 20.8 mV peak to peak in the same window. The 4f0 component is 0.46 mV and the 1f0 component 0.12 mV.

## 2 Fix

The varactors' own node holds 1.06 pF at 1 MHz on the kit's RF form, so with the plates C3 is 3.47 pF at
1 MHz and 3.40 pF near the third pole, where the model bench's fit reads it. C2 falls from 3 to 1 pF, so that
C2 and C3 together (4.4 pF) stay close to the 4.9 pF of before. R3 falls from 2 to 1 kOhm, which puts the third
pole at 47 MHz, 15 times the highest unity-gain frequency (3.1 MHz at tt). There it costs 3.8 degrees at
crossover and still gives 16 dB at 305 to 320 MHz. The smaller C2 lets more of the pump's ripple through, so
the reference spur rises by about 9 dB, which leaves it some 50 dB under its limit. The smaller R3 lowers its
noise.

The values are given in the table below.

| Part | Before | After | Device lines (schematic) |
|---|---|---|---|
| C3 in vco_core | none | 2 x 1.2 pF, 1602 um2 of MIM | xc3_p, xc3_n vctrl vss cap_cmim w=28.3u l=28.3u |
| C3 in loopfilter | 0.8 pF, 531 um2 | removed | |
| C2 | 3.0 pF, 1998 um2 | 1.0 pF, 666 um2 | xc2 cp_out vss cap_cmim w=25.8u l=25.8u |
| R3 | 2.0 kOhm, rppd 1 x 7.51 um | 1.0 kOhm, rppd 1 x 3.62 um | xr3 cp_out vctrl vss rppd w=1u l=3.62u b=0 |
| Whole vctrl node (model fit, tt) | 1.87 pF | 3.40 pF | |
| Third pole (tt) | 42.5 MHz | 47.0 MHz | |

The model bench's filter fit used to run the filter alone and add the core's capacitance at 1 MHz. With C3 in
the core the filter alone shows no third pole, so the fit now loads the filter's vctrl with a core at band 4, and
C3 is the whole control node. The core's node falls from 3.60 pF at 10 kHz to 3.33 pF at 100 MHz (that deck's
AC run extended to 10 GHz, tt, extracted core with the plates), which the
fit takes into C1 as 0.3 pF (0.4 %) and R1 0.4 % low. Decks that hold the filter without a core (the detector
copies of the model and loop benches, the block bench of the detector path) load vctrl with 3.5 pF in its place.

## 3 Figures

Every figure below comes from signoff sim at the corner named, with the schematic of every block but the core.
The core is the extracted layout, to which the two C3 plates were added by hand in their schematic form for the
runs after the change, since the drawn core does not hold them yet.

The model bench gives these figures (model fitted at the corner).

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| Bandwidth, lowest (MHz) | 2.991 | 2.981 | 2.504 | 2.501 |
| Bandwidth, highest (MHz) | 5.200 | 5.146 | 4.864 | 4.839 |
| Phase margin, lowest (deg) | 50.46 | 53.37 | 48.35 | 51.22 |
| Jitter estimate (ps) | 0.3555 | 0.3441 | 0.4190 | 0.4016 |
| R3 share (fs) | 96.9 | 59.9 | 130.9 | 79.0 |
| R1 share (fs) | 149.5 | 146.9 | 198.0 | 194.1 |
| Pump share (fs) | 118.2 | 116.8 | 158.7 | 156.3 |
| Varactor bias share (fs) | 243.7 | 244.1 | 268.5 | 267.9 |

The highest bandwidth misses the specification's 4.5 MHz at both corners, before and after, because the
oscillator gain on the RF form reaches 1036 MHz/V at tt and 1102 MHz/V at ss_hot. The lock time misses 15 us at
both corners, before and after, because the model does not lock with the 320 MHz reference within its run.

The pump bench at tt without mismatch gives these figures. The run before the change stopped in its band-0
oscillator runs (timestep too small at 82 ps), so its spur is taken with the gain of the run after it
(779 MHz/V) and its ripple from the bench's own point figures.

| Figure | Before | After |
|---|---|---|
| Largest vctrl ripple at the reference (uV) | 7.34 | 19.47 |
| Reference spur (dBc) | -100.8 | -92.3 |
| Static phase error (ps) | 14.1 | 13.6 |

With mismatch, 3 of the 10 samples at tt gave figures before the change (spur -98.3 to -101.2 dBc) and 1 of
10 after it (-92.7 dBc). The others stopped at the operating point of the pump deck or in the band-0 oscillator
runs. The operating point of the core with its RF form needs source stepping where the quasi-static form
converges by gmin stepping, and the failures come and go with small changes of the deck, before and after.

The loop bench at tt (band 0) gives the ripple.

| Figure | Before | After |
|---|---|---|
| tran_vctrl_ripple_2f0_mv | 10.33 | 4.42 |
| vctrl peak to peak in the same window (mV) | 20.8 | 9.2 |
| agreement_pct | 1.97 | 0.53 |
| settle_error_ps | 0.57 | 1.52 |
| tran_cpu_s, cpu_s of the bench | 1017, 1637 | 907, 1533 |

The ripple falls by a factor of 2.3 for 1.8 times the capacitance on vctrl, because the core's own node
holds less of its capacitance at 15 GHz (2.8 pF at 10 GHz against 3.47 pF at 1 MHz). The settling run, whose
behavioural oscillator now carries 3.5 pF on vctrl in place of 0.2 pF, ends 1.52 ps from the static offset
against 5 ps allowed.

The simulated ripple falls only with the total capacitance, because the netlists join the filter and the core
by an ideal node. In the drawn chip the wire from the filter block adds inductance, which the plates beside the
varactors take out of the return path.

## 4 Not run

The bias, vco_bands, power, output and logic benches, the block bench of the detector path, the ff_cold and
ss_cold corners, the crossings and the core's DRC and LVS were not run on this change. The drawn core does not
hold the C3 plates yet, so its LVS against the schematic will fail until the layout adds them.
