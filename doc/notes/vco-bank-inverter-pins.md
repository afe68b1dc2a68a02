# Band bank inverters wired with drain and gate swapped

The first oscillator run showed the band-0 switch nodes at 0.28 V instead of vdd with every bank unit off, and
the core drew 0.8 mA more than its tail. The local band inverters had been written with the gate in the drain
position (the kit's devices take d g s b), so each inverter pair conducted from vdd to vss and its output floated
at mid-rail. The pins were put in d g s b order, after which the off units sit at vdd and the on units at vss.
