# Supply rails drawn on two metals without vias between them

The first extraction of the drawn core matched no PMOS of the pair to vdd: their sources and bodies came out on the
net of the pair's n-well, and the report said that the port vdd lacked two PMOS bodies and two source/drain
connections. The top rail and the rail under the tail were drawn as one box on Metal1 and one on Metal2, with no
Via1. The sources and the well tap were joined on Metal1, while the vdd trunks reach the rail on Metal2, so the two
halves met only through the well. The vss rail had the same gap, hidden because the substrate joins every tie.

The rails are now drawn by the stack helper, which fills the overlap with Via1, and the pair's sources and bodies
are on vdd.
