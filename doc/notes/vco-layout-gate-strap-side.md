# Gate straps of the cross-coupled pair next to the other tank node

The first extraction of the drawn core put 18.7 fF of wiring between tank_p and tank_n, and 24.8 fF to vdd, 12.0 fF
to vss and 7.7 fF to the tail from each tank node. Counted as a differential load (the capacitance between the
nodes plus half of each node's capacitance to the other nets) that is 43.8 fF beside the 450 fF of the tank. The
pair's rows had their poly gate strap, its contacts and the Metal2 line over them between the diffusion and the
drain bar, so each gate ran 0.27 µm from the drain bar of its own device, which is the other tank node.

One PMOS row of 28 fingers, extracted alone, gave the figures below.

| Strap of the row | Drain to gate (fF) | Drain to source (fF) | Gate to source (fF) |
|---|---|---|---|
| drain side, Metal2 line over every fourth finger | 2.39 | 7.33 | 4.05 |
| source side, same line | 1.05 | 7.65 | 5.10 |

The pair's rows now carry the strap on the source side, where the gate couples to vdd or to the tail, and the drain
bar sits 0.26 µm from the diffusion. The core then extracts with 9.0 fF between the tank nodes and 35.8 fF of
differential load. Most of the rest lies inside the multi-finger devices, between drain and source strips, and
stays with any placement of the kit's cells. The Metal2 line over the strap was kept, because a strap of 14 µm
contacted at one end has about 100 Ω of gate resistance, which a capacitance-only extraction does not show.
