# Pulse before the first enable at ff, -40 C with wcs passives

At the crossing ff_wcs (ff devices, 1.26 V, -40 C, passives at wcs) the output bench reads a narrowest fabric-clock
pulse of 71.9 ps at 1.20 ns, 0.552 of the nominal half-period, and output_pulse misses 0.8. The pulse lies before
out_en first rises, while the converter's output ck starts up from the operating point: the post-divider's output
moves at 1.0 ns and again from 1.4 to 1.6 ns, and clk_out follows twice. Every pulse after the enable is at least
0.97 of the half-period. Before the divider's hold pair was widened, the same crossing read 0.979 with no pulse
narrower than 127 ps, so the pulse depends on how the clocks start and is not a steady-state fault.

## Fix

None here, because the post-divider is not changed in this work. It is the same start-up pulse that the list of
weak spots holds for ff_cold and ss_hot, now narrow enough to set the row's figure.
