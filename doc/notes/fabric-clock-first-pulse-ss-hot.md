# First fabric-clock pulse after a gate opening at ss_hot

With the resized converter and selector, the output bench at ss_hot read a narrowest pulse of 0.66 of the half
period (output_pulse missed), against 0.82 on the previous design. The narrow pulse was the first high pulse of
clk_out after the clock gate opens, at 7.7 ns and again at 47.0 ns (86 to 88 ps). The settled /2 clock has highs
of 115 to 123 ps and lows of 137 to 143 ps there, and count, swing and start-up are met.

The post-divider's out gives a first pulse of 109 ps against 117 ps in steady state, so the gate opens a few ps
into a high phase, and the ten driver stages shorten that first pulse by another 23 ps. On the previous design
(ck 0.06 to 1.07 V, 51.7 % duty) the driver lengthened the first pulse by 2 ps. The runs at ss_hot (output bench,
schematic):

| Converter | ck duty | out duty | clk_out duty | First clk_out pulse | output_pulse |
|---|---|---|---|---|---|
| previous design | 51.7 % | 49.3 % | 56.1 % | 119 ps | 0.821 |
| slicer NMOS 5 um, driver 6 um and 12 um | 50.3 % | 43.7 % | 41.1 % | 98 ps | 0.748 |
| slicer NMOS 5.5 um, driver 6 um and 12 um | 51.8 % | 45.8 % | 47.2 % | 86 ps | 0.664 |
| slicer NMOS 5 um, driver 4 um and 8 um | | | | 98 ps | 0.753 |

No converter size met output_pulse at both ss_hot and ss_cold. The first pulse depends on how far the slow driver
chain has settled before it, and a longer high phase of out lengthens it. The new ck is a fuller swing (0.01 to
1.14 V at ss_hot against 0.06 to 1.07 V) with sharper edges, and the ck select NAND, whose PMOS was set for the
old ck, now shortened the high phase of out by 6 % of the period at ss_hot.

The PMOS of the ck select NAND in the post-divider went from 4.2 um to 3.8 um, which slows the rise of ck_g and
lengthens the high phase of out. With 3.4 um out reached 52.8 % and clk_out 66.7 % at ss_hot, and the lows became
the narrow pulses (output_pulse 0.639). With 3.8 um out is at 48.4 % and clk_out at 55.0 % at ss_hot, and the
first pulse is 110 ps (output_pulse 0.846).
