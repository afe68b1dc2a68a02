* ============================================================================
*  loopfilter.sp  third-order passive loop filter with hold switches
* ============================================================================

.subckt loopfilter cp_out vctrl vmid hold holdb vdd vss

* ----------------------------------------------------------------------------
*  Zero and shunt
* ----------------------------------------------------------------------------

* R1 4.64 kOhm at tt: rppd w=1u, l=17.8u. The bias reference keeps its sections
* at l=23.08u of the same width, so Icp*R1 still follows only vdd, at 0.77 of the
* plan, which centres the bands between 1.5 and 4.5 MHz with the gains of the
* oscillator on the kit's RF form.
xr1  cp_out c1    vss rppd w=1u l=17.8u b=0

* C1 69 pF as twelve 5.75 pF plates, each under 75 um a side, zero at 0.36 MHz
xc1a c1 vss cap_cmim w=61.9u l=61.9u
xc1b c1 vss cap_cmim w=61.9u l=61.9u
xc1c c1 vss cap_cmim w=61.9u l=61.9u
xc1d c1 vss cap_cmim w=61.9u l=61.9u
xc1e c1 vss cap_cmim w=61.9u l=61.9u
xc1f c1 vss cap_cmim w=61.9u l=61.9u
xc1g c1 vss cap_cmim w=61.9u l=61.9u
xc1h c1 vss cap_cmim w=61.9u l=61.9u
xc1i c1 vss cap_cmim w=61.9u l=61.9u
xc1j c1 vss cap_cmim w=61.9u l=61.9u
xc1k c1 vss cap_cmim w=61.9u l=61.9u
xc1l c1 vss cap_cmim w=61.9u l=61.9u

* C2 1 pF. C2 and C3 together stay near 4.5 pF, the shunt that R1 sees, so
* the margin holds with C3 grown for the varactors' bypass.
xc2  cp_out vss   cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
*  Third pole
* ----------------------------------------------------------------------------

* R3 1 kOhm at tt. C3 (3.4 pF with the varactors' node) sits in vco_core, so
* the pole lies near 47 MHz: under 4 degrees at the highest crossover, 16 dB
* down at the reference.
xr3  cp_out vctrl vss rppd w=1u l=3.62u b=0

* ----------------------------------------------------------------------------
*  Hold switches
* ----------------------------------------------------------------------------

* Transmission gates, about 1.2 kOhm at mid-rail and 1.14 V, 125 C. Off, their
* gates sit a full rail beyond both terminals, so only junction leakage remains.
xm1  c1    hold   vmid vss sg13_lv_nmos w=6u  l=0.13u ng=3
xm2  c1    holdb  vmid vdd sg13_lv_pmos w=12u l=0.13u ng=6
xm3  vctrl hold   vmid vss sg13_lv_nmos w=6u  l=0.13u ng=3
xm4  vctrl holdb  vmid vdd sg13_lv_pmos w=12u l=0.13u ng=6

cw_c1    c1    vss 20f
cw_vctrl vctrl vss 5f
.ends loopfilter
