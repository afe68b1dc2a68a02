# R1 ten times too large raises the bandwidth

The fault list in section 8 of the namlc architecture expects R1 entered ten times too large to be caught by the low
bandwidth limit. namlc/loopcalc.py gives the opposite direction. With R1 at 60 kOhm in the filter alone, the
unity-gain frequency rises from 1.69 to 3.41 MHz, the bandwidth from 2.63 to 5.32 MHz and the phase margin falls
from 60.7 to 9.1 degrees, so the high bandwidth limit and the margin row catch it. If the pump reference resistor
were scaled with R1 as well (Icp 6 uA), the bandwidth would be 1.58 MHz, still inside the 1.5 MHz limit, and only
the margin (32.6 degrees) would catch it. R1 ten times too small (600 Ohm) gives 1.35 MHz and 9.8 degrees, which is
the case the low bandwidth limit catches.

The cause is that R1 sets the mid-band gain of the filter, so a larger R1 pushes the crossover up. The fault entry
should name the rows that it moves (bandwidth_max_mhz and phase_margin_min_deg), and tests/test_loopcalc.py checks
both directions.

## At ss_cold

With ss_cold a signoff corner, the fault's rerun of the model bench gave bandwidth_high of 5.75, 5.02 and 6.36 MHz at
tt, ss_hot and ff_cold (CI run on 2f04ed4), but stopped at ss_cold on "the detector's charge does not cross zero",
with +19 to +22 fC a cycle at every offset from -30 to +30 ps. signoff counts a row without a value as an error, not
as a catch.

The cause was the detector deck, not the loop. The filter's nodes float in DC, held only by their initial conditions
at vctrl. With R1 at 63 kOhm the deck's operating point failed at ss_cold (gmin and source stepping both failed), and
ngspice's fallback, the transient operating point, ignores the initial conditions: the run started with cp_out, C1 and
vctrl at 1.2 mV (the same deck run by hand, vctrl saved). The charges were those of a pump at the bottom of its swing
climbing back, and fell from 29 to 11 fC a cycle over 20 cycles.

Fix: the detector deck puts 10 GOhm from every node to ground (`.option rshunt=1e10`), with which the operating point
converges directly; 100 GOhm still needed source stepping, and 1e12 Ohm failed as before. Hand runs of the deck at
ss_cold (model bench's netlist, the filter's R1 edited by hand):

| deck | gain (uA) | crossing (ps) |
|---|---|---|
| no fault, no shunt | 67.277 | 11.267 |
| no fault, 10 GOhm | 67.278 | 11.339 |
| no fault, 1 GOhm | 67.283 | 11.987 |
| R1 tenfold, 10 GOhm | 66.860 | 12.191 |
| R1 tenfold, 1 GOhm | 66.860 | 12.843 |

So the shunts move the crossing by 0.07 ps, and with the fault the detector is what it is without it. The model bench also saves vctrl at each offset and fails when a run starts more than 5 mV from
its initial condition, so an operating point that loses them stops the bench instead of feeding it a wrong gain.

In CI on a clean clone of 3aa4bc8 (confined to two cores) the fault is caught at all four corners: bandwidth_high reads
5.75, 5.02, 6.36 and 5.18 MHz at tt, ss_hot, ff_cold and ss_cold against 4.5 MHz, and the phase margin 5.2 to 6.7
degrees.
