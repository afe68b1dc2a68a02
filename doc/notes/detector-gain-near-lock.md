# Detector gain near lock exceeds the pump current

The model bench measures the detector and pump as in pll_core: each detector input comes through its own reference
buffer from a source with 50 ps edges, and the pump drives the loop filter, held at vmid, through an ammeter. The
net charge a cycle against the feedback offset is not one straight line. A hand-run sweep at tt with the detector
and pump of the working tree gave the slopes below, against 60.9 uA (source) and 60.6 uA (sink) from the DC sweep
of the pump.

| Offsets (ps) | Slope (uA) |
|---|---|
| -60 to 0 | 83 to 88 |
| 0 to 20 | 83 |
| 20 to 40 | 76 |
| 40 to 80 | 59 to 66 |
| 80 to 110 | 60 |

An ideal detector and pump give the source current for a leading feedback and the sink current for a lagging one,
so the excess within some 30 ps of zero comes from the edges of the skewed detector outputs and the pump switches.
The zero of the charge lay at 35 ps, where the slope is about 74 uA.

The first version of the bench read the gain as a straight line over ±30 ps, which gave 76 uA at tt when the static
offset was 6 ps. Once the static offset moved, the line no longer passed through the lock point. The second version
ran three offsets (-40, +20 and +80 ps), fitted a parabola and took the slope where it crossed zero. Its runs left the
pump's dummy node at its operating point near vdd, from where the follower takes some 20 ns to bring it down to
cp_out, and the charge a cycle was read in cycles 4 and 5, while it still moved by 0.7 fC a cycle. The crossing
therefore came out at 35, 70 and 8 ps (tt, ss_hot, ff_cold) where the settled detector crosses near zero, and the gain
was read on the flat part of the curve, 52.8 uA at ss_hot against 69 uA from the loop bench's own detector run at its
lock voltage. The model's loop then answered a phase step with about 25 % too little vctrl (see the note on the
model's agreement with the transistor loop).

The bench now starts each pump's dummy node at vctrl, as the loop holds it, and runs offsets of -30, 0 and +30 ps,
where the slope is steepest and the crossing lies at every corner. The charge of cycles 3 and 4 is read, the
crossing of each cycle on its own must agree within 1 ps, and the parabola through the mean charges gives the
crossing and the slope there. The gain is used in the loop analysis, and the model's pump tables are scaled by its
ratio to the DC current, so the model's small-signal gain matches. For offsets well away from the lock point the
model's charge a cycle then differs from the transistors', which changes the model's frequency acquisition a little
but not its settling. The reset pulse is the time that up and dn are both high, averaged over the three offsets.

The figures below come from the model bench (signoff sim at each corner, schematic blocks).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Static offset (ps) | 1.4 | 5.1 | -7.0 |
| Gain at the static offset (uA) | 86.2 | 66.8 | 96.4 |
| Ratio to the DC pump current | 1.42 | 1.29 | 1.35 |
| Reset pulse, up and dn both high (ps) | 134.7 | 182.2 | 104.8 |
