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
tt, ss_hot and ff_cold (CI run on 2f04ed4), but stopped at ss_cold on "the detector's charge does not cross zero". The
model bench measures the detector and pump into the loop filter, and through 63 kOhm the pump puts +19 to +22 fC a
cycle into it at every offset from -30 to +30 ps there, against +2.9 to -1.2 fC without the fault. signoff counts a
row without a value as an error, not as a catch, so the fault stands in signoff/pending as a listed miss. The model
bench now prints its CPU time when it stops, because CI's CPU table needs the time of every run.
