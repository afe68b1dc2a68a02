# Pump switches between mirror and cascode

The first pump steered its current with switches between the mirror and the cascode. In the PFD bench at tt the source current came up only about halfway during a 400 ps up/dn overlap and then kept flowing for about 300 ps after the switch opened, so 5 fC a cycle (about 88 ps of static phase error) went into the filter at zero offset.

The cause was the source node of the output cascode. With the switch open the cascode carried no current, so that node drifted towards one threshold from its gate, and the 72 um PMOS cascode's gate-source capacitance had to be recharged through the cascode at every pulse.

The cascodes now carry their current all the time, and the switches steer it after the cascode to cp_out or to a dummy node held at cp_out by an amplifier with NMOS and PMOS input pairs.
