# Varactor gate wiring to vctrl

Wiring from a varactor's gate to vctrl lies in parallel with the varactor and cuts the tuning range. The drawing of
240 fingers of 1 µm a side extracted with 66.5 fF from each gate net to vctrl. Most of it grew with the number of
fingers, because every drain strip crossed the poly gate strap to a bar beyond it and passed under the Metal2 gate
line.

The steps below were each extracted from the whole core and read from the merged netlist (wiring capacitance only,
sum of the gate_p to vctrl capacitors).

| Drawing of the varactors | gate_p to vctrl (fF) |
|---|---:|
| 240 fingers of 1 µm in 12 rows, drains across the strap | 66.5 |
| 60 fingers of 4 µm in 3 rows, drains across the strap | 24.5 |
| as above, the Metal5 sheet over the rows replaced by five narrow lines | 23.6 |
| 60 fingers of 4 µm, every strip down to the bars, none across the strap | 19.5 |
| as above, with the well tap above the rows removed | 18.5 |

Taking the first two rows as differing only in their finger count, about 0.23 fF comes with each finger and about
10 fF with the 240 µm of gate width, which stays whatever the finger count. The Metal5 sheet adds only 0.9 fF and is the gate's low-resistance path to the coupling
capacitor, so it was kept. Contacting the strap over every fourth strip instead of every second saved 0.7 fF and was
not taken, because it doubles the strap resistance between contacts. The rows now put source and drain strips alike
on the vctrl bars (gate "sd" of the script's Row). With three rows of 4 µm the single well tap below them lies within
the 20 µm of LU.a.
