# Duty cycle through the post-divider clock path

With two-input NAND gates of equal PMOS and NMOS width in the clock select, the selected
clock came out 12 ps longer high than ck at tt, and the output NAND and inverter added another
18 ps (15 ps at ss_hot). The NAND driving the select had a 1 um PMOS against 6 um of load.

The gates on the clock path are now sized for their own loads, the gated clock leaves through
a transmission gate with a clamp in place of the NAND and inverter, and the latches of the
clock gate take their clock from a second select NAND. The clock that reaches outdrv then has
only its own pass gate and the driver as load. With a 50 % ck the path keeps the duty cycle
within 2 ps at tt and ff_cold and within 4 ps at ss_hot up to the outdrv input.
