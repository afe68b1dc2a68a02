# Transistor loop run started on an irregular feedback period

The transistor run of the loop bench holds cp_out and vctrl at the lock voltage through a bench switch, starts the
reference train on the first rising feedback edge, and places the next two reference edges from the feedback (the
alignment) before it judges three baseline cycles.

Cause: while the tank swing builds from its start kick, the divider chain (two CML halvers, the converter and the
TSPC divide-by-6) can give a first period that is not 24 oscillator cycles, and which period comes out depends on
the smallest change to the deck. At ss_hot, on the core with the substrate-tie columns beside band unit 2 (0.4 fF
more from each unit-2 plate to vss), the feedback rose at 15.17, 17.28 and 20.48 ns: a first period of 2.12 ns
against 3.2. The train started on the edge at 15.17 ns with the switch opening there, so the first alignment read a
phase error of 1.88 ns, dn stayed set from 17.28 ns until the re-placed reference edge near 20.3 ns, cp_out ended
29 mV above C1, and the baseline ran 21.5 MHz below its target with 15.2 ps of drift; the bench stopped at its lock
test. On the core before the columns the same corner rose at 15.14, 18.35 and 21.54 ns (loop bench at ss_hot,
extracted core and pump, both runs).

First attempt, withdrawn: wait for a regular period before starting the train, halting on each feedback edge and
clearing the detector in each low phase. Every such deck at ss_hot stopped on a time step too small some 95 ps
after the second feedback edge (at xpll.xcore.sw2, xpll.ib_vco or ref_in, with step limits of 2.36 and 2.67 ps),
and a stopped run went on to its end before the bench could run it again, some 25 CPU-minutes each.

Fix: the train still starts on the first feedback edge, so the detector sees short pulses as before, but the switch
stays closed. At 0.75 of each reference period the control script reads the last feedback edge; once an edge ends
a period within 2 % of the reference's, the train restarts one period after that edge and the switch opens there,
and the alignment follows as before. The reads are time halts like the alignment's own. With no such period in
five reference periods the run stops with an error line. On a regular divider the train restarts on the third
feedback edge, two reference periods later than before; the tran stop time grows by five periods so that the run
still reaches its last judged cycle, where it halts. tests/test_loop_start.py holds the choice to piecewise-linear
feedbacks with a short, a long and a regular first period, and to one with no regular period.
