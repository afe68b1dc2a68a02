# Pump bench time step on the extracted core

With the extracted core in place of its schematic, 9 of the 10 mismatch samples of the pump bench at tt stopped with
"Timestep too small" at 1.03 ns, on the branch of the behavioural source that presets the filter (bsetcp) just as
the preset switches open, and one later run at 3.4 ns on the bias block's vbn. The remaining sample gave a static
phase error of 13.07 ps in 205 CPU s. On the schematic core every sample runs. The bench holds the core with both
tank nodes joined as a load on vctrl, and the extracted core brings its 559 finger transistors, each with its own
mismatch, and its wiring capacitance to that node.

The nominal run without mismatch stops at the same instant, on the branch of vleak. The same run on the same
netlist with the fingers of each device merged into one instance (wiring capacitors unchanged) completes, with a
static phase error of 9.13 ps and a reference spur of -93.1 dBc. Giving the one varactor finger that Magic credits
with the whole vctrl diffusion (as of 118.7 µm², ps of 669.5 µm) the area of its neighbours did not help, so the
finger-by-finger transistors themselves, not the wiring, bring the failure.

This is not mended yet, so the pump rows are not measured while the core's layout key stands in
signoff/namlc.toml.
