# Selector tail slow to return after a tap change at ss, -40 C

The selector switched the selected pair's tail gate to its ib diode through a transmission gate (1 um NMOS and
1 um PMOS) and held the other gate at vss. At ss devices, -40 C and 1.14 V the diode sits at 0.6 V, so the NMOS
of the gate sees 0.54 V and the PMOS 0.6 V, both at threshold. In the output bench at ss_cold (schematic, private
copy of the deck with the selector's nodes probed), the /2 tail gate came back from 0.42 V to only 0.55 V in the
6 ns after the change from /4 back to /2. The selector's swing stayed at 0.34 V against 0.49 V before the change,
the converter's output ck only moved between 0.20 and 1.09 V, and the /8 divider and clk_out stopped in the last
/2 window (output_count 6).

The selector now steers the reference current instead. Each tail has its own 1 um diode, and the 20 uA reaches the
selected one through a 2 um PMOS whose source is the ib node, which rises as far above the diode as the switch
needs. The other tail's gate is held at vss as before.
