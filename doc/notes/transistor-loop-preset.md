# Transistor loop run started in lock

The transistor run of the loop bench is a run of the whole deck that starts in lock, holds three
reference cycles as its baseline, takes the 30 ps reference step and stops ten cycles later. A bench
switch holds cp_out and vctrl at the preset until the first feedback edge, and the step is judged only
when the baseline is locked (section 5). Until then the same deck without the step ran beside it and
served as its baseline. The first version ran the deck three times (an alignment pass and a stepped and
a flat run to 88 ns), because the preset missed the lock frequency by about 20 MHz and the loop was still
slewing vctrl by about 20 mV at the step.

## 1 Cause of the 20 MHz

The three candidates were measured on band 4 at 0.616 V at tt, with the vmid divider of that time.

| Cause | Effect at tt |
|---|---|
| vctrl behind R3 and C3 with 35 mV of ripple at twice the oscillator frequency, against an ideal source | under 1 MHz at every time from 10 to 38 ns |
| 10 nS from every node to ground (`rshunt`) in the whole deck, on the 80 kOhm vmid divider | vmid 13 mV and vbias 14 mV lower, 12 to 15 MHz lower |
| The start kick, read 4 to 10 ns after it with the three-window extrapolation | fit 7 MHz above the oscillator at 28 ns |

The ripple is not the cause of the offset, so C3 kept its value here. It later moved into the core as
the varactors' bypass (see the note on the control-voltage ripple at twice the oscillator frequency).
Most of the offset came from the shunt, which the deck needs only for its operating point.
The rest came from the fit. The kick forced tank_p and tank_n to vdd/2 ± 0.1 V at the operating
point, 0.1 V below the oscillation's common mode, and drove 49 mA through the coil. When the swing
built up, the coupling capacitors pushed that common-mode step onto the varactor gates, and vbias
rose by 47 mV within 15 ns. The 0.25 uA replica removes such a charge with a time constant of about
0.5 us, so every open-loop run read the oscillator about 30 MHz high and still drifting, and the
extrapolation landed 7 MHz above the highest frequency that the run reached.

Two effects of the old deck added to this. The pump was enabled 10 ns into the run, and an enabled
pump sinks about 6 uA net for some 30 ns while the gate of its source mirror charges through its
transmission gate, which is what slewed vctrl. The varactors also take 40 to 50 fC from the filter
as the swing builds, which leaves cp_out about 9 mV low.

## 2 Fixes

- The fit drives vctrl through R3 and C3 as in the loop. Each fit run starts the tank at a common
  mode that cancels the charge on vbias seen in the run before it (about a third of a common-mode
  step reaches vbias), with a difference that drives about the orbit's peak current through the
  coil. Frequencies are read in fixed windows and taken at vctrl less the remaining bias shift, and
  the lock voltage is refined in the window of the locked run's baseline cycles.
- The shunt is 100 nS for the operating point, which then converges by gmin stepping in about 5 s
  (10 nS failed source stepping after small changes of the preset). The shunt drags the bias block,
  whose pump reference amplifier then took some 20 ns to recover and moved the oscillator by 25 MHz,
  so the bias block's nodes are held at the values of the fit's own operating point, which has no
  shunt, and the shunt is removed at the first time point.
- The pump runs from the operating point. The reference rests low until the first feedback edge,
  which it then follows at once, and one early pulse clears the detector if the operating point left
  dn set. Each of the next three reference edges is placed with the phase error at which the pump
  closes the gap between cp_out and C1, which returns the varactors' charge to C2 and C3. The fourth
  meets the detector at the static offset.
- The pump's dummy node starts at the lock voltage in every deck. From its operating point near vdd
  its buffer took about 20 ns to bring it down, and the static run's offset drifted from 109 to 23 ps
  meanwhile.

## 3 Result

The figures below come from the loop bench (signoff sim at each corner, schematic), with R1 4.95 kOhm and
C1 69 pF. The drift figures cover the four baseline cycles, and the offset is the oscillator's distance from
24 reference cycles over them.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Phase drift before the step (ps) | 1.55 | 1.96 | 0.89 |
| vctrl drift before the step (mV) | 0.15 | 0.07 | 0.17 |
| Oscillator offset in the baseline (MHz) | 0.57 | 1.17 | -0.34 |
| vctrl answer after ten cycles, transistors and model (mV) | 2.72, 2.70 | 2.39, 2.18 | 3.05, 2.93 |
| agreement_pct | 1.3 | 8.7 | 6.5 |

Runs of the same transistor deck without the step, from the same preset, checked the baseline (with
R1 5.16 kOhm and C1 66 pF). Over the ten cycles after the step time they stayed within 0.12 mV (tt) and
0.06 mV (ss_hot) of their baselines, against answers of 2.7 and 2.4 mV, so the run is its own baseline to
about 4 % of the answer. Their phase drifted by 0.5 ps a cycle at ss_hot, from the 1.1 MHz offset. The
first agreement figures, 14.8, 26.2 and 8.1 %, came from a model whose detector gain had been read before
the pump settled; the note on the model's agreement with the transistor loop gives the attempts and the
cause.

The trial of a reference period taken from two feedback cycles at the end of the alignment made the
offset worse (-3.1 MHz at ss_hot), because the oscillator is still 2 to 3 MHz fast in those cycles.
The reference therefore stays at 312.5 MHz.

## 4 Cost of the run without the step

The stepped and flat runs go on together, each 57 ns long. They cost 633 to 685 CPU-s together over the four
corners (loop bench, signoff sim at tt, ss_hot, ff_cold and ss_cold, schematic), against 388 CPU-s for the
single 68 ns run at ss_cold before. The model's fit in the loop bench fell from 146 to 64 to 91 CPU-s and the
static run from 66 to 42 to 57 CPU-s, so the bench as a whole costs 1029 to 1228 CPU-s a corner. At tt,
ss_hot and ff_cold the baseline drifted by 0.02 to 0.15 mV, and there a baseline of the run's own cycles would
do at half the cost.

## 5 Start held at the preset

In the CI run on d211a54 at ss_cold the transistor run was not in lock at its step. vctrl climbed from
its preset 0.591 V to 0.735 V before the first feedback edge, the baseline sat at 0.682 V, and the
oscillator ran 23.73 to 23.83 cycles a reference cycle. lock_count still read 0, because it rounded each
cycle's count.

The detector's state at the operating point is the cause. At ss_cold both of its outputs rest set there.
The reset clears up after about 3.5 ns but leaves dn set while the feedback is high, so the reference
pulse that cleared the detector at the first time point did nothing, and the pump sourced about 75 uA
into cp_out until the feedback first fell, 8.6 ns into the run. The table below comes from the transistor
deck of the loop bench at ss_cold cut at 13 ns (this branch, with cp_out, C1, up, dn and the pump's dummy
node saved). In the run with vctrl held alone the clearing pulse went out once the feedback had fallen.

| Time | State | dn | cp_out with vctrl held (mV) | cp_out with cp_out and vctrl held (mV) |
|---|---|---|---|---|
| 0 | preset | set | 591 | 591 |
| 4 ns | idle | set | 676 | 592 |
| 8 ns | idle | set | 690 | 592 |
| 9.5 ns | feedback low, clearing pulse | clear | 653 | 591 |
| 12 ns | first alignment cycle | clear | 612 | 600 |

The run now starts as follows:

- The clearing pulse, 0.4 ns wide, goes out once the feedback has fallen, so that it ends before the
  feedback rises again.
- A bench switch (10 Ohm on, an ideal source at the lock voltage) holds cp_out and vctrl until the first
  feedback edge, as the product's hold holds the filter while the tank starts. It takes the pump's
  current until the clearing pulse and the charge that the varactors take as the swing builds.
- Two reference edges then follow the feedback as before, three cycles form the baseline, and the
  30 ps step comes on the next edge. The run without the step is no longer made.
- The bench stops with an error unless the oscillator lies within 3 MHz of 24 reference cycles over the
  baseline and the phase error moves by at most 5 ps in it. Both figures are printed. The count is summed
  over the baseline and the ten cycles after the step, so a frequency error of about 12 MHz or more
  already slips a whole cycle.

The dummy node is the part that the bench cannot hold. In the run with cp_out and vctrl held, dum fell to
0.40 V while dn was set and then rose past cp_out to 0.69 V by 12.5 ns. With the detector's precharged
nodes set cleared in the initial conditions, so that dn never rests set, the detector idled cleanly but dum
rose from 0.59 to 0.95 V over the 10 ns before the first feedback edge (same deck). The bench keeps the
clearing pulse and leaves the detector's nodes to the operating point.

At ss_cold the run then missed the lock test (loop bench, signoff sim at ss_cold, this branch, extracted
core). The baseline's oscillator lay 6.11 MHz below 24 reference cycles with 5.99 ps of drift, and vctrl
rose by about 2.8 mV a cycle from 0.595 V while the phase error sat 8.5 to 2.5 ps, below the static offset
of about 18 ps, where the detector adds only about 1 fC a cycle. vctrl went on rising to 0.621 V at the end
of the run, and the counts fell from 23.99 to 23.90 a cycle. The remaining charge, over 10 fC a cycle, is
laid to the pump's dummy node, which sits far from cp_out after the idle interval; dum was not saved in that run.

## 6 Release of the hold and the pump's new amplifier

At tt the run stopped on a time step too small on the bias block's ib_vco node at 5.43 ns, the instant the
bench switch opened (make lock, extracted pump and core). The hold is now two behavioural conductances,
10 Ohm at full control, whose control ramps from 1 to 0 over 200 ps from the first feedback edge. With the
pump's schematic, which holds the new dummy-node amplifier, the tt run passed the release at 7.0 ns and ran
on through the alignment (development run of the transistor deck alone on this branch, extracted core).

Note that `-D pump_merged=` does not put the pump's schematic in the deck. With an empty path signoff
extracts the pump's drawn layout itself, which is still the layout of the previous schematic (208 devices
and no dum node), and a schematic given as the path is refused because it holds no wiring capacitance.
The runs below therefore come from a development configuration that leaves the pump out of the drawn
blocks, run by a driver that takes the oscillator fit of an earlier run at the same corner and redoes the
static run. They are not signoff figures.

The static run does not settle with the new amplifier. At tt, dum minus cp_out (0.2 ns before each
reference edge, the run at -9.4 ps offset, extended to 41 ns) rings from +10.7 mV through -33.7 mV and
back to +5.8 mV over about seven reference cycles, and the net charge a cycle follows it with a lag,
from -2.45 to +2.10 fC and back to 0.01 fC. The zero-charge offset therefore moves from -6.5 ps (cycle 4)
to +9.4 ps (cycle 5) at tt and from about 21 to 40 ps at ss_cold, where the last one also lies outside
the swept offsets, so the bench stops at its static run at both corners. The development driver took
the last cycle's crossing instead (6.6 ps at tt, 35.5 ps at ss_cold).

The tt run then ran to its end with the baseline locked. The table below comes from that development
run (/work/runs/loop2/dev_tt2, pump schematic, extracted core, this branch). No model run was made in
it, so it gives no agreement figure.

| Figure at tt | Value |
|---|---|
| tran_frequency_offset_mhz | -0.68 |
| tran_pre_step_drift_ps | 4.15 |
| tran_count_error | 0 |
| tran_correction_sign | +1 |
| vctrl moved after the step (mV), cycles 1 to 10 | -0.12, -0.21, -0.43, -0.40, 0.05, 0.76, 1.28, 1.53, 1.56, 1.55 |
| CPU of the transistor run (s) | 777 |

dum was saved in this run. Sampled 0.2 ns before each reference edge, dum minus cp_out reads -142 mV at
the detector's clearing, +130 mV at the first alignment edge, +95 to +37 mV over the baseline, -42 mV
four cycles after the step and within 5 mV from the fifth cycle after the step on. The amplifier's ring
thus lies across the baseline and the step, and the drift of 4.15 ps lies close to its 5 ps limit.

At ss_cold the baseline is still not locked with the new amplifier (/work/runs/loop2/dev_ss_cold2, same
configuration and driver). The bench stops at its lock test.

| Figure at ss_cold | Previous pump (extracted) | New amplifier (schematic) |
|---|---|---|
| tran_frequency_offset_mhz | -6.11 | -3.74 |
| tran_pre_step_drift_ps | 5.99 | 7.79 |
| Cycles a reference cycle, baseline to end | 23.99 to 23.90 | 23.99 to 23.94 |
| Whole cycles slipped over the 13 judged cycles | 1 | 0 |
| cp_out over the run (V) | | 0.5915 to 0.6070 |
| CPU of the transistor run (s) | 912 | 884 |

The cause lies in the pump at ss_cold, not in the bench's start. dum follows cp_out through the hold
(0.54 V at 4 ns, 0.47 V at 8 ns while dn rests set), but from the first alignment edge it rises and stays
275 to 360 mV above cp_out, at about 0.95 V, for the rest of the run, and cp_out climbs by about 1 mV a
reference cycle. The amplifier does not come back out of that state within the 50 ns that remain, so the
dummy branch's charge is not balanced and the baseline drifts. This has to be fixed in the pump
(the amplifier's range or start at ss_cold), and the static run's ring at tt points the same way.
