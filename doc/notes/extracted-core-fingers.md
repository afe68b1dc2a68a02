# Extracted core written finger by finger

Magic writes every finger of the core's multi-finger transistors as a device of its own, so the extracted core
holds 559 transistors where the schematic has 40. The core-alone band bench went from about 30 to 408 CPU-s a
corner on that netlist, and the loop bench, which carries the core in its whole transistor deck, would have
grown in proportion.

The first merge summed equal-net fingers into one device with the total width, ng and the summed junction
areas. An AC run of the core at tt (tank driven differentially, vctrl 0.6 V, band code 000) then read 346 fF
where the finger-by-finger netlist read 411 fF, and the bands rose by about 400 MHz. The kit's model treats a
device of ng fingers with given junction areas differently from the same fingers as separate devices: four
2 um fingers at 0.6 V gave a drain capacitance of 6.00 fF as separate devices and 4.81 fF as one ng=4 device.

The merge now joins only fingers on the same nets with exactly the same parameters, into one instance with m
set to their count, after putting drain and source in name order and swapping their junction figures with
them. The model multiplies such an instance exactly: the same AC run reads 411.45 fF for both netlists, equal
to five digits, and the operating point is the same. 559 transistors become 37 instances, and the core-alone
band bench takes 22 to 24 CPU-s a corner. Both configurations name the merged file as the cell's own extracted
netlist, which signoff requires to match the schematic and to hold at least half of Magic's capacitance.
