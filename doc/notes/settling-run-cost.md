# CPU time of the settling run

With the transistor bias, reference buffer, detector, pump and filter, every Newton iteration of the
settling run costs about 2 ms, almost all of it in device evaluation. At a 50 ps step limit the 3 us run
had not finished after 24 CPU-minutes and was stopped. Most time points fall in the 1 ns around each
reference edge, where the detector and pump switch (about 45 accepted points a reference cycle), and
relaxing trtol changed nothing. The oscillator model divides by 4 itself and lands its own time points
on its crossings, so the feedback edge no longer needs a short step, and the step limit is 200 ps. The
3 us run then took 1018 to 1286 CPU-s at tt. The settling run goes on beside the transistor runs, so the
bench's wall time is about that of the transistor runs (31 minutes at tt on a loaded machine).
