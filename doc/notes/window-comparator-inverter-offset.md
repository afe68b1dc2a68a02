# Offset of the window comparators from an inverter second stage

Each comparator was first a five-transistor stage followed by a plain inverter. The inverter trips
about 100 mV away from the level of the stage's mirror node, and with the low gain of the small input
pair this gave +25 mV of offset on the low threshold and -8 mV on the high one at tt. A second stage
whose common-source device is twice the first stage's load and carries twice the load's current now
sits between them, so it trips where the pair is balanced. The thresholds are within 1 mV of vwin_hi
and vwin_lo at the three corners. The delay for a 20 mV overdrive rose from 2 ns to 11 to 13 ns, which
is short against the logic's clock.
