# Varactor gate bias settling and the load on vmid

With a 1 uA replica the varactor bias node had about 40 kOhm of source impedance. When the oscillation built up,
the nonlinear varactor charge moved the mean of the AC-coupled gates, and that charge reached the bias node
through the 3 kOhm gate resistors. The node then took tens of nanoseconds to return, so the frequency in a 6 ns
transient still moved by a few MHz a nanosecond. A replica current of 1 uA drawn from vmid would also shift vmid
by about 80 mV once the hold buffer in the bias block is off, because the vmid divider is about 80 kOhm.

The replica now runs at 0.25 uA (a 1 um finger at the varactor's current density, about 20 mV on vmid), and the
bias node carries 1.35 pF of cap_cmim, so the start-up charge moves it by a few millivolts only. The band bench
measures between 2 ns and 4 ns after the kick, where the frequency still moves by about 3 MHz a nanosecond, the
same way in every band.

## Effect on the band search

A 600 ns open-loop run of band 4 at tt (core, coil, bias block, filter and both CML stages, vctrl 0.6 V, started
from the operating point with the usual tank kick, 25 steps a cycle) fitted an exponential to the frequency read in
10 ns windows from 50 to 580 ns. The start-up leaves the band 54 MHz high, decaying with 413 ns. At the end of the
48-cycle settle state (0.6 us) the band is 12.6 MHz high, and over the first search window (0.6 to 3.2 us) the mean
excess, which is what the count sees, is 2.0 MHz. That lies well inside the 55.9 MHz band reserve of the worst
corner, so the circuit is kept.

A replica at four times the current (xmr 4 um wide, xms 2.5 um long, 1 uA) was run the same way. It brought the time
constant to 114 ns and the mean excess to 0.01 MHz, but it drew vmid 5 mV lower through the 4 kOhm source. That moves
the search voltage off the window's centre and adds about 4 mV to the step of vmid when hold falls, whose limit is
5 mV with 2.78 mV used at tt, so it was not adopted. Only tt was run; ss_hot and ff_cold were not.
