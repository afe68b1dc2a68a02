# Body of the bent filter resistor missing from the body table

The varactor bias filter resistor xrf (rppd, 0.5 µm wide, 100 kΩ) is drawn by the kit's cell in bent form. At its
first extraction, with 7 bends (8 segments of 23.99 µm), the finger merge stopped with "no node net_13_91_n244_23 in
the netlist: the body table does not fit this extraction", while Magic's netlist held the floating body as
net_13_91_n244_19.

The layout script wrote each body's corner from the bounding box of the cell's PolyRes shapes. For a straight
resistor that is the lower left corner of its one piece, which is where Magic names the node. The bent body is 15
pieces, and its last segment reaches 0.04 µm lower than the others, so the bounding box put the corner below the
first segment. Magic names the body by the lower left corner of its leftmost piece, the first segment.

The script now takes the corner of the leftmost piece (lowest of those at the same left edge), in place of the
bounding box. The straight resistors keep their entries, all nine bodies are folded, and the vrep to vbias body
capacitance lands on those two nets.
