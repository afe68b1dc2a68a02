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

## Wider PMOS loads

At 1.14 V the high end of the window (0.78 V) became the worst point of every late-negative corner once the
detector's dnb stage was changed for ss_cold. Without mismatch, ff_hot read -22.2 ps at the fourth point and -36.0 ps
at the top, and dum sat 14 mV under cp_out there. With an ideal follower (a diagnostic only) the top read -24.3 ps. The
table gives the top of the window at ff_hot for the changes tried, from the pump bench's own path with fixed feedback
delays (schematic, no mismatch).

| Change to the follower | ff_hot, top of window |
|---|---|
| none | -36.0 ps |
| ideal unity-gain source (diagnostic) | -24.3 ps |
| input pairs 8u/2u (NMOS) and 16u/2u (PMOS) | -36.4 ps |
| as above, with loads at l=2u | -35.2 ps |
| both tails doubled | -41.8 ps |
| both tails halved | -35.1 ps |
| PMOS tail doubled | -36.0 ps |
| PMOS loads (xm93, xm94) 18u | -31.4 ps |
| PMOS loads 36u | -29.5 ps |
| PMOS loads 36u, NMOS loads (xm98, xm99) 18u | -35.2 ps |
| PMOS loads 36u, NMOS loads 1.5u | -27.8 ps |

Longer devices did not help, so the loss is not the loads' output conductance. Wider PMOS loads lower their VSG and
saturation voltage, and xm94, which keeps only vdd - cp_out across it at the top, stays further in saturation. The
PMOS loads are now 36u, which moved the top of the window to -29.5 ps at ff_hot and from -21.5 to -11.9 ps at ss_hot,
and left ss_cold at vmid (+16.3 ps) and ff_cold at the low end (-17.7 ps) where they were. Narrower NMOS loads gained
another 1.7 ps at ff_hot but were not taken, because smaller devices match worse.

## Replacement and return

A two-stage amplifier replaced the follower for a while and was withdrawn (see the note on the pump's dummy node at
ss_cold). The two followers are back with their input pairs in weak inversion, and the cause described here was traced
to the input pairs' drain-induced threshold shift, about 40 mV per volt of dum for the NMOS follower and 20 for the
PMOS one at tt. A cascode in each follower, its gate on a rail, now holds the feedback device's drain near the diode
node once dum has passed it, which moves the top of the window to -0.1 mV at ss_cold and -7.0 mV at ss_hot. The bottom
keeps its tilt, +7.6 to +9.6 mV at 0.345 V at tt, ss_hot and ff_cold (scratch deck of the pump alone, schematic, this
branch).
