# Cross-coupled pair headroom

The plan allowed VGS of the NMOS plus VSG of the PMOS of at most 0.95 V at 1 mA each, leaving 0.19 V for the tail
at 1.14 V. On the kit's low-voltage devices at L = 0.13 um this sum is 1.12 V at tt even for a 64 um NMOS and a
128 um PMOS, and 1.20 to 1.30 V for the sizes that the tank capacitance allows (ss_hot is the worst). At the DC
operating point the tail source is therefore in triode (0.06 to 0.1 V), and the core current is set by the pair
rather than by the 100:1 mirror.

Once the core oscillates, the pair conducts at the swing peaks and the tail node rises to 0.15 to 0.23 V, so the
current comes to 1.8 to 1.9 mA at tt. The pair was widened to 56 um and 112 um, which also supplies tank
capacitance the band plan needed, and the budget figure was not met. The oscillator's current therefore follows
the supply and the pair's threshold more than a saturated tail would.
