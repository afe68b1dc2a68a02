# Pump source mirror gates in the whole deck at ss_cold

## 1 Failure

At ss_cold the loop bench's transistor run never reached a locked baseline (−5.92 MHz and 5.82 ps of drift
with the weak-inversion followers, −6.03 MHz and 6.02 ps with the former ones), and the pump's dummy node rose
to 0.28 V above cp_out in the run. The dummy-node bench at ss_cold held dum within 4.2 mV of cp_out with the
same extracted pump, so the followers were not the cause, and a two-stage amplifier had shown the same rise
before it was withdrawn.

## 2 Cause

Probes on the dummy node's six branches in a rerun of the ss_cold transistor deck to 21 ns (extracted pump and
core) gave the currents below, with the detector idle, where both currents go to dum.

| Branch | Before the fix | With the gates preset |
|---|---|---|
| source switch into dum | +102.5 uA | +52.6 uA |
| sink switch out of dum | −48.9 uA | −49.7 uA |
| dum less cp_out, 19.5 ns | +138 mV | −2 mV |

The source ran at ten units in place of six. Its mirror gates (gpf, gp0, gp1) sat at 0.542 V against 0.604 V
at vbp. The whole deck finds its operating point with 330 nS from every node to ground, which the dividers'
dynamic nodes need, and each gate takes that shunt's current through its transmission gate. At ss_cold both
devices of a gate passing 0.6 V are near threshold, so about 0.2 uA leaves 60 mV across it, and the gates
(about 3 pF of mirror area) come back through it over microseconds once the shunts fall to 1 TOhm. The
followers can take back only their tails (about 40 uA), so the extra 50 uA lifted dum until the followers ran
out of headroom. The same pull is smaller at the other corners, where the gates conduct better.

## 3 Fix

The static run, whose shunts are 10 GOhm, also records vbp and ib_cp of its first pump. The transistor run
presets the gates of the segments that trim 011 turns on (gpf, gp0, gp1 to vbp, gnf, gn0, gn1 to ib_cp) with
the bias block's nodes. The product is unchanged: in the chip these gates see no such current. The power
bench runs at tt only and keeps the shunts' operating point, where the pull is a few millivolts.
