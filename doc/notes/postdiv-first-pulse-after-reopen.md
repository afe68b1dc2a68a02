# First pulse after the clock gate opens

At ss_hot the first /2 pulse after the gate opened was 108 ps at the driver input and 62 ps at
clk_out. The run signal reached the hold latch late in its transparent phase, and the latch
(1.2 um stacked NMOS into about 15 fF) left holdb at 0.25 to 0.34 V when it closed. The gate latch
then rose slowly, and gateb, clocked through the extra ckcb inverter, released the clamp late, so
the pass gate was only partly on at the first edge of ckx.

The hold latch now has 4 um devices, the gateb latch a 4 um NMOS and the clamp is 0.3 um wide and
0.26 um long. The first pulse is now 116 ps at the driver input and 109 ps at clk_out at ss_hot.
