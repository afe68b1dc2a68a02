# Converter slicer without gain at ss, -40 C, 1.14 V

The converter's slicer is an inverter held at its own trip point by a resistor and AC-coupled to the amplifier.
At ss devices, -40 C and 1.14 V the NMOS and PMOS thresholds add up to nearly the supply, so the inverter
(3 um and 6 um) carries only 8 uA at its trip point (operating point at ss_cold) and has no small-signal gain at
4 GHz. In the cml2cmos bench at ss_cold, fed from the bias block's new 17.3 uA, the 4.2 GHz tap gave a slice
node of 0.31 to 0.83 V and n1 of 0.34 to 0.84 V, so the output only reached 0.15 to 0.89 V.

The slicer switches only on the large signal, which needs about 0.3 V on each side of its trip point at its
gate. The attempts, on copies of the cml2cmos deck at ss_cold (schematic, 4.2 GHz tap, 10 fF load):

| Change | n1 (V) | Output (V) |
|---|---|---|
| none, 0.5 mA tail, 1.7 kOhm loads | 0.34 to 0.84 | 0.15 to 0.89 |
| third inverter, slicer on the other output | 0.31 to 0.87 | 0.16 to 1.20, duty 66 % |
| loads 2.6 kOhm | 0.33 to 0.84 | 0.16 to 0.94 |
| tail 0.8 mA, loads 1.55 kOhm | 0.29 to 0.90 | 0.02 to 1.02 |
| tail 0.8 mA, loads 1.55 kOhm, slicer 5 um and 10 um, 120 fF coupling | 0.26 to 0.94 | -0.02 to 1.14 |

The third inverter did not regenerate, because each inverter has the same dead zone. A larger load alone lowers
the amplifier's bandwidth as much as it raises its swing. The fix raises the amplifier's tail to 40 units of
the bias diode (0.8 mA at tt), gives it loads of 1.6 kOhm in rppd 2 um wide (the sheet and width of the bias
reference), widens the slicer to 5 um and 10 um with a 120 fF coupling capacitor, and widens the driver to 6 um
and 12 um for the flops and gates on ck (about 35 fF). The slicer NMOS later went to 5.5 um to set the duty
cycle of ck at ss_cold. Each converter draws about 0.3 mA more than before.
