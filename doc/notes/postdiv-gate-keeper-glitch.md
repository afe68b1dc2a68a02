# Glitch on the clock-gate latch

The clocked-inverter latch that drives the gate first had 1 um devices in its forward stack
and a 0.3 um keeper inverter. At tt its output rose 110 ps after the clock fell, so the clock
rose again before the keeper's inverter had followed, and the keeper pulled the gate back low
for 40 ps across the clock edge. The forward devices are now 4 um (PMOS) and 2.4 um (NMOS), the
keeper inverter is of normal size and the keeper devices have twice the minimum length. The
gate now settles about 50 ps after the clock falls at ss_hot.
