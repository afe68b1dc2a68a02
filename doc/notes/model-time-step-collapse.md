# Time step collapse in the behavioural loop

The first multi-band oscillator model kept its phase on an internal node that was set to its start value while
`$abstime` was zero and integrated with `ddt()` after that, as the one-band model does. In a locked loop the model's
reference and feedback edges draw together to within 1e-17 s, because nothing in the model holds a static offset
between them. At the first pair of events that close, ngspice took steps of about 1e-16 s for the next 100 to 200 ps
of simulated time, 0.4 to 1.9 million steps, and a 6 us run took 180 CPU-s instead of 7. OpenVAF turns a `ddt()`
under a test of `$abstime` into an implicit equation, and that equation changed value at the collapse. With the same
deck and the oscillator's `$bound_step` removed the run did not collapse, while a shorter or longer landing delay
only moved the event elsewhere.

The phase is now a port of the model (phase) with its `ddt()` always active and its start set by `.ic` in the deck.
A 10 us run locked to within 1e-17 s and a 14 us run from a held start both finished in 11 to 13 CPU-s with no
collapse. The landing time point past each crossing stays, so the feedback edge still carries no time-step jitter.
