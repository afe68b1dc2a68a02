# Length of the transistor loop run

The architecture plans the transistor run of the loop bench as 0.4 us at 50 steps an oscillator cycle.
A 5 ns run of the whole deck at tt took 49 CPU-s (1901 time points, 6812 iterations, about 7 ms an
iteration), and 88 ns took about 930 CPU-s, so 0.4 us would take about 70 CPU-minutes, over three times
the 20 minutes planned. The run was shortened. A 10 ns pass with the pump disabled finds where the
divider's edges fall after the kick, and the reference is delayed so that its edges meet them. The main
run enables the pump at 10 ns, steps the reference by 30 ps at 50 ns and stops at 88 ns, 11 reference
cycles after the step. The bench prints the stop time as tran_stop_ns.

At 50 ns the loop is still recovering from the start, because the oscillator's frequency drifts by about
15 MHz over the first 30 ns while its varactor bias settles. The first version took the direction of
vctrl after the step against a straight line fitted to the eight cycles before it, and that line did not
follow the start-up transient (the result moved by 12 mV where the step accounts for about 3 mV). The
bench now runs the same deck a second time without the step. Both runs are identical up to the step, so
the difference of their cycle-averaged vctrl is the step response alone. With the alignment pass the
three runs took 1790 CPU-s at tt.

The preset is also off. In the whole deck the oscillator ran about 20 MHz below the open-loop fit at the
same vctrl, so the loop was still slewing vctrl by about 20 mV when the step came, and the phase error
drifted from -32 ps to +65 ps before the step. The count stayed at 24 in every cycle. A likely cause,
not yet tested, is that the fit drives vctrl from an ideal source, while in the loop vctrl sits on C3 and
carries about 35 mV peak to peak at the oscillator rate from the varactors. Driving vctrl in the fit
through the loop filter's R3 and C3 would test this.

The run was later rebuilt as one run of the whole deck that starts in lock and takes its baseline from its
own cycles before the step, which needs neither the alignment pass nor the flat run (note "Transistor loop
run started in lock").
That run stops 64 ns in and costs 320 to 400 CPU-s. KLU and the default solver gave the same record to
the last printed digit, at 5.4 and 5.8 CPU-s a nanosecond for the same 64 ns run side by side. The gain is
small because device evaluation takes about 90 % of the transient time (37.4 of 41.9 s in a 6 ns run,
against 2.6 s of factoring), and the run uses KLU.
