# Floating resistor bodies in the extracted core

The extracted core held eight nets that reached only capacitors: net_22_5_n66_2, net_24_n66_2, net_25_5_n66_2,
net_n23_n66_2, net_n24_5_n66_2, net_n26_n66_2, net_3_25_n105_9 and net_n3_75_n105_9. signoff tied each to ground
through 1e15 Ohm. With them in the deck, 4 of 10 mismatch samples of the pump bench at tt stopped with a time step
too small at vleak#branch. The same deck ran with the schematic core, and with these nets' lines removed.

The names give the lower left corner of each net's first shape, which is also the lower end of a resistor body (the
six pull resistors xrs*_p/n and the two gate resistors xrg_p/n). Magic's extraction for the kit reads the body of an
rppd (poly under SalBlock, pSD and EXTBlock) as its own layer, which connects to nothing else, so every body becomes
a node that carries its own substrate and coupling capacitance (4.2 to 4.9 fF for a 40 um pull resistor, 0.73 fF for
a 6 um gate resistor). The resistor is still written between its two heads, and the heads are wired as drawn. No
change to the drawing can give the body a DC path, because contacting it would split the resistor.

The layout script now writes a table of its resistor bodies, with each body's corner and the two nets of its
resistor, beside the GDS (build/layout/vco_core.bodies). The finger merge that writes the simulated netlist splits
every capacitor of a body equally onto those two nets and drops the ground tie. It stops if a listed body is not in
the extraction or no rppd joins its two nets. The GDS is unchanged. Magic's own netlist
(build/extracted/vco_core.spice) still holds the eight ties, and the merged netlist that both configurations
simulate holds none. It keeps all but 0.62 fF of the 503.55 fF of wiring, the part that lay between a body and its
own resistor's nets.

With the folded netlist, every one of the 10 mismatch samples of the pump bench at tt (signoff sim, namlc
configuration, extracted core) gives its figures, with a static phase error of 7.6 to 14.4 ps. In the core_overlap
row of the core's configuration, the worst overlap (ss_hot, extracted core) moved from 77.53 % to 77.49 % and the
coverage from 7.300 to 8.181 GHz to 7.300 to 8.173 GHz.
