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
offset was 6 ps. Once the static offset moved, the line no longer passed through the lock point. The bench now runs
three offsets (-40, +20 and +80 ps), fits a parabola, and takes the slope where it crosses zero, 72 uA at tt against
74 uA from the dense sweep. It uses that gain in the loop analysis and scales the model's pump tables by its ratio to
the DC current, so the model's small-signal gain matches. For offsets well away from the lock point the model's
charge a cycle then differs from the transistors' by up to 25 %, which changes the model's frequency acquisition a
little but not its settling.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Static offset (ps) | 35.3 | 70.5 | 7.8 |
| Gain at the static offset (uA) | 71.5 | 52.8 | 94.2 |
| Ratio to the DC pump current | 1.18 | 1.02 | 1.32 |
