# Pump bench slowed by a latched oscillator core

The pump bench keeps the oscillator core in its deck, so that the varactor replica loads vmid and the varactors load
vctrl as in the loop. The core was first held latched, with its tank ports apart and no coil, after a kick. In some
mismatch samples the latched tank node then drew time steps of under 0.1 ps, and one 5 ns stretch took 430 CPU-s. The
tank ports are now tied together, which leaves the pairs as two diodes in series at a stable operating point, and
the same stretch takes under 3 CPU-s.
