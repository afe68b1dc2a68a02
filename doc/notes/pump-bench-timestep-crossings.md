# Pump bench stops at three crossings

The pump bench, run with two mismatch samples at each crossing, stopped with "timestep too small" in ngspice at
ss_cold (both samples, at 11.3 ns, node vleak#branch), at ss_bcs (second sample, at 3.4 ns, vleak#branch) and at
ff_hot (first sample, at 6.6 ns, xbias.vbn, after a warning of the kit's resistor model in the core's rppd). It ran
at ff_wcs (static phase error 8.4 and 17.0 ps, reference spur -96.0 dBc). Both ref_spur and static_phase_error are
therefore unmeasured at three crossings, and are written as failures in the crossings record.

Every failed sample stopped in the last of its five runs, at the top of the control window (vctrl preset to
0.782 V, 0.36 V below the supply). At ss_bcs it stopped at 3.38 ns, just after the feedback edge fell, with the
buffered reference overshooting to 1.19 V. vleak is the bench's zero-volt source between vmid and the loop
filter's reference. All three crossings run at 1.14 V, as does ss_hot, where the ten samples of CI run. The pfd_pump block bench, which holds the same detector, pump and
filter without the core as a load, ran at every crossing.

## Fix

Not found yet. The next step is to rerun one failing sample alone with the bench's run files kept and see whether
the preset switches or the core's rppd at the window's edge set the step.
