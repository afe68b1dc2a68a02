# Simulation cost of the extracted core

Magic extracts every gate finger as a transistor of its own, so the netlist that signoff simulates for the drawn
core holds 559 transistors where the schematic has 25, besides 229 wiring capacitors. Benches that hold the core
slow down by the factors below, all at tt with `signoff sim` on one core a run and two runs at once.

| Bench | Schematic core (CPU s) | Extracted core (CPU s) | Ratio |
|---|---:|---:|---:|
| vco_bands, core alone (signoff/vco_core.toml) | 27.6 | 462.0 | 16.7 |
| vco_bands (signoff/namlc.toml) | 193 | 935 | 4.8 |
| loop, with the model bench's measurements | 953 | 2660 | 2.8 |
| bias | 11 | 15.5 | 1.4 |

The schematic figures of vco_bands, loop and bias are those of the last whole run of the project, and that of the
core alone is a fresh run of the schematic with its wire loads. At ss_hot and ff_cold the core alone took 384.6 and
363.3 CPU s on the extracted netlist. Scaled by these ratios, a whole `make test` costs well over the budget of 130
CPU minutes.

A netlist with the fingers of each device merged back into one instance runs the core alone in 28 CPU s, but it is no
drop-in: with the junction areas summed it put the bands 170 to 190 MHz lower than the finger-by-finger netlist, and
with them kept per finger 20 to 90 MHz lower. A merged netlist would have to be checked against the
finger-by-finger one before it could stand in for it.
