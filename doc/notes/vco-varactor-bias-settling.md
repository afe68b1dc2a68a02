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
