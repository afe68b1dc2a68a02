# Operating point of the whole transistor deck

The operating point of pll_core failed dynamic gmin stepping, true gmin stepping and source stepping, and
ngspice then spent over 13 CPU-minutes in its transient operating point without finishing. The dynamic
nodes of the TSPC dividers have no DC path, and a divider's feedback loop has no stable DC state, so the
matrix is near singular. The transistor run of the loop bench sets `.option rshunt`, which adds a
conductance from every node to ground. With the block versions of the first runs 1e9 was enough (2.4 s by
dynamic gmin stepping); later only 1e8 converged, by source stepping in about 30 s, and after a change of
the filter preset of 40 uV even 1e8 failed source stepping. With 1e7 the operating point converges by
dynamic gmin stepping in about 5 s.

The shunt is a bench aid for the operating point only, so the run removes it at the first time point with
`option rshunt=1e30` in a paused transient. At 1e7 it pulls the bias block far enough that its pump
reference amplifier took some 20 ns to recover after the removal, while the oscillator moved by 25 MHz and
the pump current by 2 %. The run therefore holds vmid, vbias, the amplifier reference and the bias block's
internal nodes (gcp, vx, vbn, vbp) at the values of an operating point without the shunt, taken from the
oscillator fit's last run at the same corner, and any name that the deck lacks fails the run.

## The CML reference's amplifier

With the CML stages, the selector and the converters moved onto a second vdd/2 reference in the bias block, the
loop bench's transistor run at ff_cold failed dynamic gmin stepping, true gmin stepping and source stepping again,
and ngspice went on in its transient operating point for over 15 minutes without finishing (two runs, one in a CI
run). The new reference has its own amplifier and pass device (gml, vy), which the 100 nS shunt drags as it dragged
the pump reference, and they were not among the held nodes. The run now holds gml and vy with the other nodes of the
bias block, from the same operating point of the oscillator fit. A copy of the failing ff_cold deck with the two
nodes held, at the values of an operating point of the bias block alone, converged by dynamic gmin stepping in about
6 s.

The CI run that followed failed in the same way at tt, in the loop bench's transistor run and in the power bench,
while ss_hot, ff_cold and ss_cold converged. Copies of the failing decks, cut to the operating point and the first
time point, gave the results below (schematic, CI run's folders).

| Deck | tt | ff_cold | ss_hot | ss_cold |
|---|---|---|---|---|
| 100 nS, gml and vy held | fails | converges | converges | converges |
| 100 nS, neither held | converges | fails | not run | not run |
| 100 nS, gml held | fails | converges | not run | not run |
| 100 nS, vy held | converges | fails | not run | not run |
| 100 nS, gml and vy as nodesets | fails | not run | not run | not run |
| 10 nS, gml and vy held | fails | not run | not run | not run |
| 100 nS, gmin 1e-10 | fails | converges | not run | not run |
| 330 nS, gml and vy held | converges | converges | converges | converges |
| power bench at tt, 330 nS | converges | | | |

Both whole decks now set rshunt=3e6 with gml and vy held.
