# Model's agreement with the transistor loop

## 1 Failure

The row model_agreement holds the largest difference between the model's and the transistors' control-voltage
answers to a 30 ps reference step, over the ten reference cycles after it, to 20 % of the transistors' largest value.
The first runs of the loop bench (schematic, R1 5.16 kOhm, C1 66 pF) gave 14.8, 26.2 and 8.1 % at tt, ss_hot and
ff_cold. After ten cycles the transistors' vctrl had moved by 2.75, 2.42 and 3.13 mV, the model's by 2.34, 1.79 and
2.93 mV, so the model answered with too little vctrl, most at ss_hot, and the CI run failed on that row.

## 2 Attempts

| Attempt | Change or check | Result at ss_hot | Outcome |
|---|---|---|---|
| 1 | Transistor side: a second run of the same deck without the step, and the answer taken as the stepped run less the flat one, in place of the stepped run less its own baseline | 24.4 % | the baseline is not the cause; the run stays its own baseline (the flat run stayed within 0.06 mV of it) |
| 2 | Transistor side: the reference period taken from two feedback cycles at the end of the alignment, to remove the 1.1 MHz offset of the baseline | offset -3.1 MHz, worse | dropped; the reference stays at 312.5 MHz |
| 3 | Model side, check: band 5 of the model against settled transistor runs with vbias held, 0.52 to 0.56 V | slope -936 MHz/V in both, band 6.8 MHz high | not the cause; lock moves 7 mV and the gain under 0.5 % |
| 4 | Model side: the detector's gain read at its settled crossing (dummy node started at vctrl, offsets -30, 0, +30 ps, crossing of each cycle within 1 ps) | 8.3 % | met; the gain at lock rose from 52.8 to 66.8 uA |

Attempt 4 found the cause. The model bench's detector runs had left the pump's dummy node at its operating point near
vdd, and the charge a cycle was read while it still fell, so the crossing came out at 35, 70 and 8 ps where the
settled detector crosses near zero, and the slope was read on the flat part of the curve, 1.0 times the DC pump
current at ss_hot instead of 1.3 (see the note on the detector gain near lock). The loop's vctrl answer to a phase
step is set by the detector gain, so the model's answer was about 25 % short at ss_hot and 15 % short at tt.

## 3 Result

The figures below come from the loop bench (signoff sim at each corner: schematic transistor run, model run fitted
at the corner), with the detector read at its settled crossing and R1 4.95 kOhm, C1 69 pF.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl answer after ten cycles, transistors and model (mV) | 2.72, 2.70 | 2.39, 2.18 | 3.05, 2.93 |
| Phase error in the last cycle, transistors and model (ps) | -27.5, -22.7 | -33.2, -24.3 | -22.6, -22.2 |
| Lock voltage, transistors and model (V) | 0.592, 0.599 | 0.537, 0.546 | 0.567, 0.575 |
| agreement_pct | 1.3 | 8.7 | 6.5 |

The transistors' phase at ss_hot does not recover in the ten cycles because the baseline's oscillator sits 1.2 MHz
above 24 reference cycles, which drifts the phase by about 0.5 ps a cycle (see the note on the transistor loop's
preset). The vctrl answers, which the row compares, moved by at most 0.06 mV in the flat run of attempt 1, against an
answer of 2.4 mV. The remaining 9 % at ss_hot was not traced further. One candidate, not checked, is that the model
bench reads the detector's gain at its own crossing (5.1 ps at ss_hot) while the loop bench's static run puts the
transistor loop's lock at 11.3 ps.

## 4 The ss_cold corner

At ss_cold the row read 61.8 % on the release design. The transistors' vctrl moved by 1.43 to 5.93 mV over
the ten cycles after the step and the model's by 0.17 to 2.27 mV, and the transistor run drifted by 1.62 mV
over its four baseline cycles. The drift came from the start of the run: the pump's dummy node rises by about
75 mV above cp_out while the detector idles before the first feedback edge, and over the next 50 ns it adds
about 4 fC a cycle to the filter (see the note on the pump's dummy node at ss_cold). A baseline of the run's
own cycles cannot take a drift that decays over the step's ten cycles off the answer.

The transistor run is now read against the same deck run without the step, as attempt 1 above did. Both
runs go on at once after the settling run, and they must agree to within 1 uV and 0.01 ps before the step.
The baseline is two cycles long. The model's fit in the loop bench measures the oscillator in the loop's
band and the reference band only, beside the settling run.

On the design with the detector's wider dnb pull-up and the bias block's vdd/2 reference for the CML tails,
the transistors' answer at ss_cold read 0.21 to 2.92 mV against the model's 0.17 to 2.34 mV, so the row
read 20.9 %, still above the limit (loop bench, signoff sim at ss_cold, schematic). The transistors answer
with about 1.25 times the model's vctrl from the first cycle on. Two parts were found but not separated:

| Part | Figure at ss_cold |
|---|---|
| Slope of the static run's charge near its offset (points at -5.6 and +24.4 ps), against the model's detector gain at its crossing | 72.8 against 67.3 uA |
| Dummy node above cp_out over the step's cycles in the transistor run (private rerun, release design), against 3 to 6 mV below it in a detector that pulses from the start | 40 to 60 mV |

The model's gain is read with the feedback through a reference buffer and the static run's with an ideal
feedback edge, while pll_core drives the detector from the divide-by-6. Neither part was changed. With the
follower's loads widened to 36u as well, the row read 20.4 % at ss_cold (0.21 to 2.92 mV against 0.17 to
2.34 mV), so model_agreement at ss_cold stays open.

The figures below come from the loop bench (signoff sim at each corner, schematic transistor runs, model
fitted at the corner), with the answer read against the run without the step. The tt, ss_hot and ff_cold
columns come from the design before the follower's wider loads, the ss_cold column from the design with them.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| vctrl answer after ten cycles, transistors and model (mV) | 3.11, 3.03 | 2.69, 2.47 | 3.35, 3.50 | 2.92, 2.34 |
| vctrl drift over the baseline cycles (mV) | 0.15 | 0.04 | 0.02 | 0.51 |
| agreement_pct | 2.6 | 8.0 | 4.6 | 20.4 |

The settling run's fine tail leaves the transistor and model runs as they were. With it the row read 20.4 % at
ss_cold and 3.4 % at tt (loop bench, signoff sim, schematic, design with the follower's wider loads).


## 5 The transistor run held at its preset

The CI run on d211a54 read 52.4 % at ss_cold, but its transistor run was acquiring, not locked: the
oscillator ran 23.73 to 23.83 cycles a reference cycle before the step, and the transistors' peak of
1.33 mV was compared with the model's 2.03 mV. The run now holds cp_out and vctrl at the preset until
the first feedback edge, clears the detector once the feedback is low, and judges the step only on a
baseline within 3 MHz and 5 ps of lock (see the note on the transistor loop run started in lock).

At ss_cold that baseline is still not locked, so the bench stops before the step is read and no
agreement figure exists at that corner (loop bench, signoff sim at ss_cold, this branch, extracted core).

| Figure at ss_cold | Value |
|---|---|
| Oscillator offset over the baseline (MHz) | -6.11 |
| Phase drift over the baseline (ps) | 5.99 |
| Cycles a reference cycle, baseline to end | 23.99 to 23.90 |
| Whole cycles slipped over the 13 judged cycles (tran_count_error) | 1 |
| vctrl over the baseline and at the end (V) | 0.595 to 0.601, 0.621 |

vctrl rises by about 2.8 mV a cycle while the phase error lies below the static offset, which points to
the pump's dummy node, not to the model. model_agreement at ss_cold therefore stays open until the pump
holds its dummy node through the start.

With the pump's new dummy-node amplifier (pump schematic, extracted core, development runs of the
transistor deck on this branch, without the model run) the baseline locks at tt at -0.68 MHz with 4.15 ps
of drift, and the count reads 0 with the correction's sign +1. At ss_cold it still misses at -3.74 MHz
and 7.79 ps, because dum stays 275 to 360 mV above cp_out from the first alignment edge to the end of the
run (see the note on the transistor loop run started in lock). No agreement figure was made at any corner
with the new amplifier, and ss_hot and ff_cold were not run.

## 6 Covering run of lock_count

The transistor run was run once with a deliberate test patch (tests/faults/loop_preset_off.patch,
applied to a copy of this branch) that starts the filter and the bench hold 50 mV above the lock
voltage, at ss_cold, with the fit and static offset of this branch's ss_cold run. The counts read
23.79, 23.79, 24.00 (the step cycle), then 23.75 to 23.77 a cycle. Summed over the 13 judged cycles they
lie 3 cycles short, so tran_count_error reads 3 against its limit of 0, where the rounding of each cycle
had read 0. The baseline lay 65.4 MHz low with 45.2 ps of drift, so the bench also stopped at its lock
test. The run was made outside signoff's judging, by a driver that ran the patched transistor deck alone.

## 7 Locked run at tt with the drawn pump

The loop bench at tt with the pump's and the core's extractions, the transistor run held at its preset and released
over 200 ps, locked its baseline (-0.90 MHz, 4.0 ps of drift before the step, count 0, sign +1), and model_agreement
read 23.3 % against 20 (model peak 2.66 mV), where CI on edec851 read 2.9 % on a run that was not checked for lock.
The settling run's error was 1.20 ps and the bench took 1633 CPU-s. The other corners were not run on this design.

## 8 Four corners with the weak-inversion followers and the mirror gates preset

The loop bench ran at the four corners on this design (extracted core and pump, the dummy node's weak-inversion
followers, the transistor run's pump mirror gates preset from the static run). The table gives its figures.

| Corner | Baseline offset | Drift before the step | Transistor peak | Model peak | model_agreement |
|---|---|---|---|---|---|
| tt | -0.11 MHz | 4.62 ps | 2.78 mV | 2.71 mV | 5.3 % |
| ss_hot | +0.33 MHz | 4.78 ps | 1.77 mV | 2.30 mV | 34.7 % |
| ff_cold | -0.42 MHz | 3.40 ps | 3.30 mV | 3.01 mV | 9.0 % |
| ss_cold | -0.54 MHz | 10.26 ps | no figure | no figure | no figure |

At ss_hot the transistor's control voltage answers the step about a quarter less than the model's, which the
CI run on 361e4d2 also showed (40.8 %) with the former followers, so the model's proportional path is too
strong there, in the detector gain or the pump current that the fit reads near the static offset. At ss_cold
the bench stops at its lock test on the phase drift. Neither was attempted further on this design.

## 9 Train restarted after the first regular feedback period

With the substrate-tie columns beside band unit 2, the transistor run at ss_hot met a first feedback period of
2.1 ns and stopped at its lock test (doc/notes/loop-start-divider-first-period.md). Its train now restarts one
period after the first feedback period within 2 % of the reference's. `signoff sim` of the loop bench at the four
corners on that design gave:

| Corner | Baseline offset | Drift before the step | Transistor peak | Model peak | model_agreement |
|---|---|---|---|---|---|
| tt | +0.91 MHz | 2.78 ps | 2.86 mV | 2.70 mV | 6.0 % |
| ss_hot | +0.08 MHz | 2.74 ps | 1.12 mV | 2.30 mV | 104.8 % |
| ff_cold | -0.88 MHz | 0.79 ps | 2.92 mV | 3.01 mV | 3.8 % |
| ss_cold | +0.32 MHz | 4.83 ps | 2.19 mV | 2.20 mV | 13.2 % |

ss_cold now holds its phase before the step and its rows have figures. At ss_hot the transistor's answer fell from
1.77 to 1.12 mV while the model's stayed at 2.30 mV, so the step, which now comes about 8 ns later in the run,
meets a transistor loop that answers differently; why was not found in this run.

