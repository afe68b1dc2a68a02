# Pump bench servo settling

The pump bench finds the offset of zero net charge with a servo that moves the feedback edge by the charge of the
cycles before. Four faults were met while it was built.

Moving the filter from point to point with a preset switch stepped cp_out by 0.11 V each time. The step disturbed
the follower and the slow bias nodes of the pump (ib_cp, vcn, vcp), and the offset kept drifting for ten cycles or
more. Each point now has its own transient run in the same ngspice session, started from its own operating point.

From its operating point the detector was not armed, so its first pulse ran about 230 ps long and its charge threw
the servo off. The runs now start the detector armed (.ic on its dynamic nodes) and the servo ignores the first
cycle.

The charge was first sampled 0.75 ns after the edge, while the pump still delivered a tail current of 1 to 3 uA at
ss_hot, so the servo worked on part of each cycle's charge. It now samples at 2.4 ns.

A sampling conductance of 0.1 S into 1 pF rang under the 200 ps steps of the quiet part of the cycle, so the held
charge overshot and the servo oscillated about the zero in some samples. The conductance is now 0.02 S with a
Gaussian window of 150 ps, and the servo settles without overshoot.
