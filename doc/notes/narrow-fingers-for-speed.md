# Narrow fingers for fast CMOS stages

The first output driver used fingers of about 2 um (for example `w=30u ng=16`). At ss_hot
its last stage reached only 0.81 V of 1.14 V at 3.84 GHz, while the same widths in fingers of
0.5 um reached full swing. DC drive does not depend on the finger count, so the loss is
dynamic: the kit's transistor model adds a gate resistance that grows with finger width.
Every stage on the 3.84 GHz path (outdrv, postdiv clock gates, outmux pairs) now uses fingers
of 1 um or less.
