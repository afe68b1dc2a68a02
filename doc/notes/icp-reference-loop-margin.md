# Phase margin of the pump reference loop

The amplifier that forces vdd/2 across the 60 kOhm rppd string drives a PMOS pass device, with a
Miller capacitor from its gate to the resistor node. A break-the-loop AC run gave only 45 to 47 degrees
of phase margin. The right-half-plane zero of the Miller capacitor (pass device gm over Cc, about
30 MHz) was the cause. A 10 kOhm rppd in series with the 1.0 pF capacitor moves the zero into the left
half plane, and the margin is now 72 to 75 degrees at 4 to 8 MHz crossover over the three corners.
