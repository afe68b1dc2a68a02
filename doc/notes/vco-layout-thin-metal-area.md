# Via landings of the drawn core below the Metal2 to Metal4 minimum area

The first DRC run of the drawn oscillator core found 44 shapes on Metal2, Metal3 and Metal4 under the kit's minimum
area of 0.144 µm² (M2.d, M3.d, M4.d). They were the 0.30 µm square landings of single via stacks: the gate pads of
the varactor rows stacked up to their Metal5 plate, the ib pad of the tail strap and of the sink, and the landings
of the inverter outputs. Metal1 allows 0.09 µm², so the same squares passed on the first metal.

The stack helper of layout/vco_core.py now lengthens any landing on Metal2 to Metal5 that is under 0.15 µm² along
y, keeping its width, after which the three rules are clean.
