# Dummy-node follower offset over the window

The follower that holds dum at cp_out leaves dum about 10 mV above cp_out at the low end of the window and 10 mV
below it at the high end (tt), a slope of about -45 mV/V. In each of its two five-transistor pairs the input device
on the diode side keeps a fixed drain voltage while its source follows the common mode, and the one on the output
side does not. Longer devices and three times the current left the slope unchanged.

Each mV of dum offset moves the static offset by 0.5 to 0.9 ps, because the cascode drains (cn, cpn) carry their
capacitance from dum to cp_out at every steering edge. With an ideal follower the high end at tt improved from -17
to -8 ps. A current balance loop in place of the follower, with two transconductors comparing dum and cp_out and
trimming the source reference, was tried twice. As a proportional loop it needs an input error for its correction
current, so dum stayed 7 to 17 mV off. As an integrator it held dum within 1 to 3 mV, but the two transconductors
share one output node, and no level of that node leaves both of them headroom over the whole window. The follower
stays as drawn, and the offset at the high end is the largest systematic term left.
