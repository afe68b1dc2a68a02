# Static phase error from the wiring of the pump's switch drives

With the first drawn pump in the namlc configuration, the pump bench read a static phase error of 42.3 and
44.7 ps at tt (samples 1 and 2) against 40, where the schematic pump read 12.2 and 12.2 ps on 6cc5f8d (pump bench, tt, two samples, extracted core in both). The detector's output stages are skewed on
purpose and were sized with 3 fF of wire on each of up, upb, dn and dnb. The drawn pump put 20 to 31 fF of
wiring on each of these nets, 12 to 15 fF of it between the two nets of a pair, because their tracks ran the
whole width of the cell to trunks and pins at the right, beside other tracks at 0.3 um. With every capacitor
on the four drive nets removed from that extraction, the figure fell to 10.8 ps (tt, nominal).

The cell was redrawn in three steps. The attempts, all at tt:

| Layout | Wiring on the drives | Static phase error |
|---|---|---|
| First: trunks and pins at the right, rows from the left | 20 to 31 fF | 42.3, 44.7 ps (two samples) |
| Rows flush against the pin edge, trunks at the left | 3.1 to 4.7 fF | 28.0, 31.8 ps (two samples) |
| Same, drive capacitors replaced by 3 fF to vss | 3 fF | 13.0 ps (nominal) |
| Same, drive capacitors removed | 0 | 9.4 ps (nominal) |
| Both switches of a pair at the pin end, drive tracks apart | 1.9 to 2.4 fF | 24.5, 11.5 ps (two samples) |

In the last layout the drive tracks are the lowest of their channel, each with a free track above it, the gate
riser of each switch stands 0.6 um further from its source riser, and the coupling from a drive to cn or cpn is
0.4 to 0.7 fF. The two samples of the extracted pump are no longer the schematic's draws, because the drawn
mirrors are split into more instances: sample 1 sinks 61.0 uA and sources 59.7 uA (12.2 ps on the schematic,
whose sample 1 sinks 61.2 and sources 62.0 uA).
Every run here is the pump bench at tt on this branch unless named otherwise.
The detector is still a schematic, and its own wiring will add to these loads once it is drawn.
