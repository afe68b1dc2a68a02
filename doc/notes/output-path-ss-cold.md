# Fabric clock dead at /2 at ss, -40 C, 1.14 V

At ss_cold (ss devices, 1.14 V, -40 C, passives at wcs) the output bench counts 7 cycles wrong and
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

The CML stages, the selector and both converters now take their reference currents from a second resistor
reference in the bias block: vdd/2 across 60 kOhm of rppd 2 um wide, through an OTA and a PMOS pass device, with
the pump reference's loop and compensation. The loads of these stages are rppd of the same width and sheet, so
each swing I*Rload is vdd/2 times a resistor ratio. The bias bench gives 19.95 uA at tt, 16.89 uA at ss_hot,
23.53 uA at ff_cold and 17.35 uA at ss_cold (schematic), against 19.89, 23.77, 18.48 and 12.62 uA from the beta
multiplier. The beta multiplier still feeds the window comparator, the amplifier tails and 3 uA of ib_vco.
In a private deck of the bias block alone (schematic), a 50 mV step of the supply moved ib_div1 to its new
value with an overshoot of 14 to 21 % of the step and no ringing at all seven corners, settled within about
100 ns. The reference starts with the pump reference from the beta multiplier's tail, and the bias bench now
checks ib_div1 as well as ib_vco and ib_cp after its fast and slow supply ramps.

That current alone did not restart the /2 clock at ss_cold (output_count 7). Further changes were needed, each
in its own note: the converter's slicer and amplifier were resized for the slicer's dead zone at ss and -40 C,
the selector's loads went from 800 Ohm to 1 kOhm and its tails from 25 to 35 units (swing 0.49 V against 0.33 V
at 3.84 GHz), the selector's tail is now switched by steering the reference current, because its transmission
gate sat at threshold and the /2 tail came back too slowly after a tap change, and the slicer NMOS and the
post-divider's ck select NAND set the clock's duty cycle for ss_cold and ss_hot. The output bench now meets all
four output rows at ss_cold (output_pulse 0.803, schematic).
