# Fabric clock dead at /2 at ss, -40 C, 1.14 V

At the crossing ss_cold (ss devices, 1.14 V, -40 C, passives at wcs) the output bench counts 7 cycles wrong and
reads a swing of 0 % in its settled windows (output_count and output_swing missed). The /4 and /8 windows work. With
the /2 tap selected (3.84 GHz) the converter's output ck only moves between 0.40 and 0.73 V, so neither the post-
divider nor the /8 divider is clocked, and clk_out stops.

Two causes add up. The bias block's reference currents fall to 12.6 uA at ss_cold (20 uA nominal, 23.8 uA at
ss_hot), so the output selector and the converter run at 63 % of their current and the selector's output swings
only 0.26 V per side. The converter's self-biased slicer and its driver are inverters held at their trip point
(0.58 V), where both devices sit near threshold at -40 C with ss devices and 1.14 V, and their gain at 3.84 GHz
is near one (slice 0.38 to 0.79 V, n1 0.40 to 0.76 V). The same deck gives ck from 0.06 to 1.07 V at 125 C and
from 0.20 to 0.94 V at 27 C.

In a copy of the bench's deck (ss_cold, first 9 ns), a twice wider input pair, a 40 % larger load, a larger
tail with a smaller load, or a twice wider slicer did not help (ck at best 0.36 to 0.78 V). With ideal 20 uA
feeding the selector and the converter, ck reached 0.18 to 0.97 V, still short of a full swing. The cml2cmos block
bench, fed from the divider with a 0.6 V tank and ideal 20 uA, still passes at ss_cold (4.2 GHz tap high at
0.97 V, duty 45.7 %).

## Fix

None yet. The bias block's current spread at low temperature and wcs resistors is the larger part, and that block
is not changed here. The converter would need a slicer that does not rely on two devices near threshold, or more
swing at its input.
