# Selector swing too small for the converter at ss, -40 C

With the resized converter and the new CML reference (17.3 uA at ss_cold), the output bench at ss_cold still
counted 7 cycles wrong. The selector (25 tail units, 800 Ohm loads) gave 0.33 V per side at 3.84 GHz, the
converter's amplifier 0.55 V, and its output ck only 0.12 to 1.04 V into the flops and gates it drives. In a
private deck of the first divider, the selector, the converter, the /8 divider, the post-divider and the driver at
ss_cold (schematic, 12 ns), ck reached 0.03 to 1.10 V with 35 tail units and 1 kOhm loads (0.49 V per side) and a
converter driver of 6 um and 12 um. A wider driver (8 um and 16 um) loaded the slicer and gave less.

The selector's tail now has 35 units of its diode and its loads are 1 kOhm. Its tail node sits at only 0.1 to
0.17 V at ss_cold, because the divider outputs that drive its pairs sit near 0.83 V, so the tail is near triode
there and carries about 0.49 mA rather than 0.6 mA (output bench, ss_cold).
