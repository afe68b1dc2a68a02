# Pump dummy node while the detector idles at ss_cold

The follower of the charge pump holds the dummy node (dum) at cp_out only while the detector pulses every
reference cycle. At ss_cold (1.14 V, -40 C) it cannot hold it through a longer idle interval. In the loop
bench's transistor run the detector idles for the 8.8 ns from the operating point to the first feedback
edge, and dum rises from the preset 559 mV to 633 mV over that time while cp_out stays at 557 mV. Once the
reference train runs, dum falls back towards cp_out by only 23 mV in 55 ns. The figures below come from a
private rerun of the loop bench's transistor deck at ss_cold (schematic, release design) with the pump's nodes
saved.

| Time | dum (mV) | cp_out (mV) | State |
|---|---|---|---|
| 0 | 559 | 559 | preset |
| 3.2 ns | 611 | 557 | idle |
| 8.8 ns | 633 | 557 | idle, first feedback edge |
| 22 ns | 621 | 561 | locked train |
| 64 ns | 610 | 568 | ten cycles after the step |

The cascode drains cn and cpn carry their charge from dum to cp_out at every steering edge, so the offset
adds about 4 fC a cycle to the filter (about 1.2 uA), which raised vctrl by 0.55 mV a cycle ahead of the step.
With the drift taken off, the transistor loop still answered the step with about a third more vctrl than the
model, whose detector was measured with dum at cp_out. The dummy-node offset is the likely cause, which was not
checked apart from it (see the note on the model's agreement with the transistor loop).

The open-loop decks do not show it, because their detectors pulse from the first nanosecond. In the static
run's deck, with the detector pulsing at an offset near zero for 250 ns, dum stayed 3 to 6 mV below cp_out
and the crossing moved by 1.2 ps, most of it from cp_out drifting by 23 mV open loop.

The pump is not changed here. A dummy node that the follower holds through an idle interval at ss_cold, or a
transistor run whose start avoids the idle interval, would remove the effect from the loop bench.

On the design with the follower's wider loads the first feedback edge comes 4.76 ns after the start at ss_cold
and 1.07 ns at tt (loop bench, signoff sim, schematic), and vctrl drifts by 0.51 mV over the baseline cycles at
ss_cold against 0.12 mV at tt. A start that keeps the detector pulsing through that wait was not tried, because
the reference cannot pulse before the divider gives a feedback edge without leaving the detector's up output
set. The loop bench keeps reading the step against the same deck run without the step.
