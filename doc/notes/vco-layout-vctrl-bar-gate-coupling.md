# C3 feed close to the varactor gate sheet

Wiring between a varactor gate and vctrl lies in parallel with the varactor. With the vctrl bar of the C3 feed
drawn 1.5 µm below the Metal5 gate sheet, the extracted core held 19.74 fF from each gate net to vctrl, against
18.47 fF in the layout before C3 was drawn. The bar's Metal4, Metal5 and TopMetal1 edges face the lower edge of the
gate sheet along the 13.3 µm width of the bank.

The bar was lowered in steps, and each layout was extracted and merged as `make extracted` does (wiring
capacitance only, sum of the gate_p to vctrl capacitors).

| Bar top below the gate sheet (µm) | gate_p to vctrl (fF) |
|---:|---:|
| 1.5 | 19.74 |
| 2.7 | 19.27 |
| 4.2 | 18.94 |
| 7.2 | 18.75 |

The bar now stays 4.2 µm below the sheet, with Metal1 alone reaching up to the bank's tap. That adds 0.47 fF to each
gate for 2.7 µm of cell height. Lowering it by another 3 µm would save only 0.2 fF more.
