# Event record resolution follows the print step

ngspice's eprvcd writes the times of digital events in a unit chosen from the print step of the transient: 1 fs
below a 1 ns step, 1 ps from 1 ns to 1 us. The first lock runs of the model printed vctrl every 10 ns, so every
reference and feedback edge was cut to a whole picosecond and the phase errors of the locked loop came out as 0 or
1 ps. The model bench now prints every 0.5 ns, and the deck builder's docstring states the rule for benches that
record events.
