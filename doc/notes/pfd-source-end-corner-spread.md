# Static offset moving with the corner

Without mismatch, the static offset at vmid was +22 ps at ss_hot and -4.4 ps at ff_cold. The end of the source
pulse is set by dnb rising, which follows db falling, and db fell through a 0.5u NMOS. That edge slowed more than any
other at the slow, hot corner, so the source pulse ended late by an amount that grew with the corner. With a 4u
pull-down the spread between ss_hot and ff_cold at vmid fell from 26 to 2 ps, and every point moved by about -30 ps.

The feedback evaluate stack of the detector (xm25 to xm27) is now 2.9u against 2u on the reference side, which moves
qd earlier and brings the offset back to zero. Every change of an edge's speed moves ss_hot by 1.5 to 2.7 times as
much as ff_cold, and the stack has the smallest ratio, so some spread returns (+13.5 ps at ss_hot against -5.0 ps at ff_cold at vmid). The reset pulse
grew by about 20 ps, because qd now drives the larger db gate.
