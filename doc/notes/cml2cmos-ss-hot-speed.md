# cml2cmos at 4.2 GHz and ss_hot

The first cml2cmos used a differential pair with a PMOS mirror load and four inverters. At ss_hot with a 4.2 GHz
input its output stayed low. The mirror side of the amplifier rose much more slowly than it fell, and the inverter
chain at 1.14 V and 125 C could not reach full swing in a half period of 119 ps. A five-stage ring of 1 um / 2 um
inverters runs at 26 ps a stage at tt and above 30 ps at ss_hot.

The amplifier now has resistive loads, so both edges are alike, and its output is AC-coupled onto a slicer whose
bias comes from a replica of the slicer, followed by one driver. This works at tt and ff_cold at 4.2 GHz and at
every corner at 2.1 GHz. At ss_hot the 4.2 GHz case still fails: the amplifier gives 0.57 V of swing from the
0.46 V input, the slicer does not switch fully and cycles are lost (c2c_4g2_every_cycle = 0). This is open.
