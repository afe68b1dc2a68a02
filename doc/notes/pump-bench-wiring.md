# Detector bench wired unlike the loop

The detector and pump bench connected the PFD's up outputs to the pump's up port, while pll_core crosses them (up
drives the sink and dn the source, because the oscillator gain is negative). The PFD's output stages were skewed for
the bench's wiring, so in the loop each switch pair was driven with the wrong overlap. A single-path run at tt with
the loop's wiring left 10.2 fC a cycle in the filter (about 170 ps) against 3.5 fC in the bench.

The bench now wires the pump as pll_core does and multiplies the filter charge by -1, so a leading reference still
gives positive charge. The PFD's output skew was turned round to suit (up and upb rise fast, dn and dnb fall fast).
