# vmid settling onto C1 is bounded by the hold switch itself

C1 (60 pF) charged from 0 V through exactly 1.4 kOhm needs ln(0.6 V / 5 mV) time constants of 84 ns,
which is 0.40 us even from an ideal source. The 0.4 us figure therefore holds only for hold switches
somewhat below 1.4 kOhm. The bias bench prints this ideal bound beside the simulated settling time
(0.42 us from 0 V, 0.43 to 0.48 us from vdd, where the class-A sink limits the slew), so the share of
the buffer is visible. The loop filter's switches should stay at or below about 1.3 kOhm.
