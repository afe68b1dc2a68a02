# CPU time of the settling run

With the transistor bias, reference buffer, detector, pump and filter, every Newton iteration of the
settling run costs about 2 ms, almost all of it in device evaluation. At a 50 ps step limit the 3 us run
had not finished after 24 CPU-minutes and was stopped. Most time points fall in the 1 ns around each
reference edge, where the detector and pump switch (about 45 accepted points a reference cycle), and
relaxing trtol changed nothing. The oscillator model divides by 4 itself and lands its own time points
on its crossings, so the feedback edge no longer needs a short step, and the step limit is 200 ps. The
3 us run then took 1018 to 1286 CPU-s at tt. The settling run goes on beside the transistor runs, so the
bench's wall time is about that of the transistor runs (31 minutes at tt on a loaded machine).

The run no longer goes on for a fixed 3 us. It pauses every 10 reference cycles, reads the phase errors of
the last 40 cycles with `meas` in the control section, and counts as settled once the last 20 lie within
1 ps of each other and their mean has moved by at most 0.25 ps from the 20 before. It then runs 20 more
cycles, which the figures cover, or stops at the 3 us limit. Over the three corners it ran 340 to 410
cycles (1.1 to 1.3 us) and cost 235 to 337 CPU-s.
