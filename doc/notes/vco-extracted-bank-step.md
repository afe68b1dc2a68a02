# Band step of the extracted core

On the extracted core the band step at tt fell from 76 to 109 MHz (schematic with its wire loads) to 56 to 74 MHz,
and the coverage of the core alone from 7.213 to 8.250 GHz to 7.146 to 7.939 GHz. The top band dropped by 3.8 % and
the bottom band by 0.9 %, so the loss is mostly in the steps and not a uniform shift of the tank.

Magic puts a capacitance across each switch, between the unit's two bank nodes: 6.8, 13.6 and 27.2 fF for units 0,
1 and 2, about 0.23 fF a finger. It lies between the drain and source strips of the multi-finger switch, 0.36 µm
apart over the whole 2 µm finger, which the device model does not hold. With the switch open it bridges the two bank
nodes, so an open unit keeps more of its Cm and the step shrinks, by about 30 % on average. Each bank node also gains
2.7 to 10.9 fF to its switch gate and 2.7 to 7.3 fF to vss, which add to the switch's drain capacitance.

The figures below come from the vco_bands bench on the core alone (signoff/vco_core.toml) at tt.

| Netlist | cover_low_ghz | cover_high_ghz | Band step (MHz) | overlap_min_pct |
|---|---|---|---|---|
| schematic with cw_* wire loads | 7.213 | 8.250 | 76 to 109 | 77.7 |
| extracted layout | 7.146 | 7.939 | 56 to 74 | 81.7 |

The band plan is left as it is. A re-centred plan has to use the extracted steps.
