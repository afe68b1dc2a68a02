# Fabric-clock duty cycle at ss, -40 C

Once the /2 clock ran at ss_cold, the output bench read a narrowest pulse of 0.72 of the half period there
(output_pulse missed) and one cycle missing in the last /2 window. The converter's ck had a duty cycle of 49.9 %,
the post-divider's out 41.6 % and clk_out 38.7 % (output bench, ss_cold, schematic, /2 window at 8 to 12 ns).
At ss, -40 C and 1.14 V the two select NANDs, the pass gate and the ten driver stages do not settle within the
130 ps half period, so the chain multiplies any duty error of ck many times over.

The converter's slicer sets the duty cycle of ck, because the mean of n1 is its trip point and the driver switches
at its own. A wider slicer NMOS lowers its trip point and lengthens the high phase of ck. The runs at ss_cold
(output bench, schematic) with the slicer PMOS at 10 um:

| Slicer NMOS | ck duty | out duty | clk_out duty | output_pulse | output_count |
|---|---|---|---|---|---|
| 5 um | 49.9 % | 41.6 % | 38.7 % | 0.725 | 1 |
| 5.5 um | | | | 0.836 | 0 |
| 6 um | 52.0 % | 49.5 % | 59.3 % | 0.792 | 0 |
| 7 um | 54.0 % | 56.5 % | stopped | 0.678 | 7 |
| 8 um | | | stopped | | 7 |

From 7 um the mean of n1 sits so far below the driver's trip that ck no longer falls low enough for the /8
divider. The slicer NMOS is now 5.5 um. The window between a short high pulse and a stopped clock is narrow at
ss_cold, because the clock path after the converter has a duty gain near ten there. With the post-divider's ck
select NAND later set for ss_hot (PMOS 3.8 um), output_pulse at ss_cold is 0.803, met with little margin.
