# Band plan on both forms of the kit's transistor model

## 1 Failing case

Every oscillator bench ran the core's transistors on the kit's quasi-static model. On the RF form (rfmode=1), the
whole vco_bands bench at tt covered only 6.724 to 7.509 GHz on the release core, so band_cover_high missed 7.68 GHz
by 171 MHz (extracted core, all RF devices on the RF form). The RF form adds a width offset of about 0.48 um to the
gate charge of every finger and drops most of the quasi-static fringe term, so a device of many short fingers gains
capacitance. The release core had 240 varactor fingers of 1 um a side and pair fingers of 2 um.

## 2 Finger width

The core-alone band bench (`signoff sim signoff/vco_core.toml vco_bands --corner tt`) was run on the extracted core
of the release layout with its transistor lines rewritten by hand to other finger widths at the same total width, on
both forms. The table below gives the coverage of the eight bands over the window (GHz).

| Varactor finger | NMOS pair finger | PMOS pair finger | Quasi-static | RF form | Shift low, high (MHz) |
|---|---|---|---|---|---|
| 1 um | 2 um | 2 um | 7.291 to 8.058 | 6.821 to 7.637 | 470, 421 |
| 1 um, RF on varactors only | 2 um | 2 um | 7.291 to 8.058 | 6.946 to 7.761 | 345, 297 |
| 2 um | 2 um | 2 um | 7.284 to 8.052 | 6.945 to 7.757 | 339, 295 |
| 4 um | 2 um | 2 um | 7.285 to 8.053 | 7.022 to 7.831 | 263, 222 |
| 4 um | 4 um | 4 um | 7.282 to 8.050 | 7.130 to 7.983 | 152, 67 |
| 4 um | 8 um | 4 um | 7.279 to 8.046 | 7.142 to 8.002 | 137, 44 |
| 4 um | 8 um | 8 um | 7.279 to 8.046 | 7.176 to 8.058 | 103, −12 |
| 8 um | 8 um | 8 um | 7.278 to 8.046 | 7.229 to 8.112 | 49, −66 |

Wider bank-switch fingers (4 um) changed nothing. The varactor bench on the RF form gave a branch Qv of 18.8, 17.3
and 13.1 at tt for 2, 4 and 8 um varactor fingers, and the PMOS gate sheet of the RF form is about seven times the
NMOS's, so long PMOS fingers would load the tank. The core takes varactor fingers of 4 um, NMOS pair fingers of 8 um
and PMOS pair fingers of 4 um. The RF form then tunes about 20 % more than the quasi-static one, and the two forms
meet within 50 MHz at the top of the range and 140 MHz at the bottom.

## 3 Bank step and coil

With the forms that close, the plan needs about 0.85 GHz of coverage on the whole band bench for the corner spread of
the crossings (ss_bcs starts 0.20 GHz above tt, ff_wcs ends 0.12 GHz below it) and the 60 MHz cover margin that the
project aims at. The bank units and their switches were scaled together, so that the on-state Q holds. With Cm
alone scaled by 1.26, bank_q_on fell to 43.1 at ss_hot (varactor bench, hand-edited netlist). The table gives the
core-alone bench at tt on the hand-edited netlist with the coil of 0.812 nH.

| Cm and switch scale | Quasi-static (GHz) | RF form (GHz) | Narrowest band, RF (MHz) |
|---|---|---|---|
| 1.26 and 1.27 | 7.047 to 7.900 | 6.921 to 7.876 | 279 |
| 1.40 and 1.40 | 6.929 to 7.828 | 6.808 to 7.814 | 269 |

The plan takes 1.4 (Cm of 7 x 6, 7 x 12 and 14 x 12 um, switches of 84, 168 and 336 um) and a coil of 0.772 nH
(3.17 Ohm, Q of 11 kept). The whole vco_bands bench at tt on the hand-edited netlist then gave 6.886 to 7.877 GHz with
a reserve of 28.0 MHz on the RF form and 7.006 to 7.892 GHz with a reserve of 12.9 MHz on the quasi-static form.
The drawn core's figures are in the datasheet.
