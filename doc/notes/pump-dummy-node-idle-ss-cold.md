# Pump dummy node while the detector idles at ss_cold

## 1 Failure

The pump's steering switches send the source and sink currents to a dummy node (dum) whenever they do not reach
cp_out, and dum must sit at cp_out so that the cascode drains (cn, cpn) do not move at each steering edge. The first
design held dum with two five-transistor followers in parallel, one with an NMOS and one with a PMOS input pair. At
ss_cold (1.14 V, -40 C) it did not hold dum through an idle interval. In the loop bench's transistor run the detector
idles for the 8.8 ns from the operating point to the first feedback edge, and dum rose from the preset 559 mV to
633 mV over that time while cp_out stayed at 557 mV. Once the reference train ran, dum fell back towards cp_out by
only 23 mV in 55 ns. These figures come from a rerun of the loop bench's transistor deck at ss_cold (schematic) with
the pump's nodes saved.

| Time | dum (mV) | cp_out (mV) | State |
|---|---|---|---|
| 0 | 559 | 559 | preset |
| 3.2 ns | 611 | 557 | idle |
| 8.8 ns | 633 | 557 | idle, first feedback edge |
| 22 ns | 621 | 561 | locked train |
| 64 ns | 610 | 568 | ten cycles after the step |

The cascode drains carry their charge from dum to cp_out at every steering edge, so the offset added about 4 fC a
cycle to the filter (about 1.2 uA) and raised vctrl by 0.55 mV a cycle ahead of the step.

## 2 Cause

While the detector idles, the whole source and sink currents flow into dum, and their difference (the pump's
mismatch, and any unsettled bias current at the start of a run) must be carried by the amplifier on dum. Each
follower works only where its input pair has headroom. At ss_cold the sum of the two gate-source voltages and two
saturation voltages is close to the supply, so around mid-rail both pairs run with a starved tail and the followers
are soft. A scratch deck (pump alone, ib_cp from an ideal 10 uA source, cp_out from an ideal source) gave the
followers' dum less cp_out below. A current drawn from dum moves dum by about 3 kOhm at mid-rail and 5 kOhm at the
low end, and the offset tilts by about -35 mV/V over the window.

| cp_out | no load | 4 uA into dum | 4 uA out of dum |
|---|---|---|---|
| 0.345 V | +8.2 mV | +27 mV | -12 mV |
| 0.57 V | +1.8 mV | +14 mV | -10 mV |
| 0.795 V | -6.3 mV | +13 mV | -26 mV |

With ib_cp ideal and the bias settled, the same deck kept dum within 2 mV of cp_out through 100 ns of idle at
ss_cold, so the 75 mV of the loop bench needs several microamps into dum at the start of that run, which the soft
followers turned into tens of millivolts. The loop bench was not rerun with the fix.

## 3 Fix

The two followers are replaced by one two-stage amplifier (xm90 to xm105, xr3, xc4, xc3 in the pump). Its NMOS and
PMOS pairs run at 5 uA in weak inversion, where the gate-source voltage at ss_cold is about 0.33 V (NMOS) and
0.45 V (PMOS), so their input ranges overlap around mid-rail. The PMOS pair sits in its own well tied to its
sources, which removes its body effect. The PMOS pair's current difference is mirrored onto the high-impedance node
of the NMOS pair's mirror, so both pairs drive one PMOS output stage of 20 uA, and a Miller capacitor of about 1.2 pF
with a 7.7 kOhm nulling resistor compensates it. The output device has the current density of the NMOS pair's load
diode, so that node rests at the diode's level and the first stage carries no systematic offset. The amplifier draws
about 35 uA against the followers' 40 uA.

The table gives the scratch deck's figures for the amplifier at the four corners, over 0.345 to 0.795 V, with the
loop opened at the gates of the feedback inputs for the loop gain, and with the pump switches as they were then
(NMOS 4u, PMOS 8u).

| Corner | dum less cp_out, no load | with 4 uA either way | Loop gain at DC | Unity gain | Phase margin |
|---|---|---|---|---|---|
| tt | within 0.2 mV | within 0.6 mV | 61 to 63 dB | 20 to 25 MHz | 70 to 79 degrees |
| ss_hot | within 0.5 mV | within 1.1 mV | 53 to 60 dB | 11 to 14 MHz | 75 to 82 degrees |
| ff_cold | within 0.2 mV | within 0.4 mV | 64 to 65 dB | 32 to 35 MHz | 58 to 61 degrees |
| ss_cold | within 0.5 mV | within 0.8 mV | 59 to 64 dB | 14 to 35 MHz | 66 to 102 degrees |

The same deck ran 100 ns of idle and then a train of 200 ps pulses on both switch pairs at 0.345, 0.57 and 0.795 V.
dum stayed within 0.6 mV of cp_out at the end of the idle interval at every corner, and within -1.8 to +4.7 mV
during the train, which is the steering edges' own ripple.

The pump bench now prints dum less cp_out at the five points of the window, after 100 ns of idle and over the last
four cycles of a train of equal reference and feedback edges (dummy_idle_mv and dummy_train_mv, the largest
magnitude over the window, from the bias block, detector and pump with cp_out held by a source).

The table gives them on this branch with the smaller pump switches of the static phase error attempts (pump bench,
schematic, no mismatch).

| Corner | dummy_idle_mv | dummy_train_mv |
|---|---|---|
| tt | -0.33 | -0.34 |
| ss_hot | +0.36 | +0.83 |
| ff_cold | -0.20 | -0.08 |
| ss_cold | -0.43 | -0.65 |

The dummy-node deck costs 33 to 44 CPU-s a sample.

## 4 Amplifier withdrawn

The amplifier held dum with cp_out held by a source, but not inside the loop. In the loop bench's static run at tt
(pump schematic, extracted core) dum rang about cp_out by +10.7, -33.7 and +5.8 mV over about seven reference
cycles, and the zero-charge offset moved from -6.5 to +9.4 ps from one cycle to the next, so the static run did not
settle. In the whole-deck transistor run at ss_cold dum stayed 0.28 to 0.36 V above cp_out from the first alignment
edge to the end, and the baseline missed lock (-3.74 MHz, 7.8 ps of drift). The model bench's detector deck at
ss_cold read a crossing that moved by 28 ps between cycles, and by 5.3 ps with the amplifier's output also given
an initial condition.

The output stage is class A: its PMOS sources current into dum and a fixed 20 uA mirror sinks it. When the detector
steers more current into dum than that, for example in its idle state at the start of a run, the output runs to
its rail and comes back only at the slew rate of 20 uA into about 1.8 pF, which with the Miller loop rings over
tens of nanoseconds. The followers had no such internal state.

The pump is back on its two followers and its former switch sizes (NMOS 4u, PMOS 8u, detector dnb pull-up 2u), as
drawn. The amplifier's design stays in the project's history. A dummy-node amplifier for the loop needs an output
that sinks as well as it sources (class AB) and a start that does not leave its first stage on a rail, and it must
hold in the loop bench's static and transistor runs, not only with cp_out held. The row pump_dummy_node_idle stays
open.

## 5 Followers in weak inversion

The pump holds dum with two five-transistor followers again, one with an NMOS and one with a PMOS input pair, each a
single stage whose only high-impedance node is dum. Both pairs now run in weak inversion at about 10 uA a side (NMOS
20u/0.5u, PMOS 40u/0.5u), where their gate-source voltages at ss_cold are 0.33 to 0.37 V and 0.46 V, so their input
ranges overlap around mid-rail. The PMOS pair sits in a well of its own tied to its tail tp. The 20 uA tails (xm90
60u/2u, xm95 96u/1u) are biased from two diodes of about 3 uA at a third of the reference's density (xm100 to xm103),
so they keep their current down to about 0.1 V across them, against 0.12 V (NMOS) and 0.14 V (PMOS) when they were
mirrored from ib_cp and pd. At ss_cold and 0.57 V both tails now carry 17 to 18 uA, where the PMOS tail carried 13 uA
before. The followers with their bias draw 20 to 46 uA over the corners and the window, against 22 to 45 uA before.

In each follower the drain of the feedback device (xm92, xm97) moves with dum while the other input device's drain
sits at the diode node (a1, b1). The drain-induced threshold shift of these pairs turns that difference into an
offset of 20 to 40 mV per volt of dum, and pairs four times longer reduced it by only a quarter. Two cascodes with
their gates on the rails (xm104, xm105) hold the feedback drain near the diode node once dum has passed it, at the
top of the window for the NMOS follower and at the bottom for the PMOS one. They moved the top of the window from
-6.5 to -0.1 mV at ss_cold and from -10.7 to -7.0 mV at ss_hot, and the bottom at ss_cold from +5.4 to +3.8 mV. The
rest of the tilt remains.

The tables compare the former followers and the new ones in scratch decks of the pump alone (schematic, ib_cp from
an ideal 10 uA source, cp_out held by a source, trim 011, detector idle so both currents reach dum). The first
gives dum less cp_out with no load, and the output resistance from 4 uA drawn from and pushed into dum.

| Corner | cp_out | No load, before | No load, after | Output resistance, before | Output resistance, after |
|---|---|---|---|---|---|
| tt | 0.345 V | +12.1 mV | +8.1 mV | 3.9 kOhm | 2.2 kOhm |
| tt | 0.57 V | +3.4 mV | +1.1 mV | 3.2 kOhm | 2.0 kOhm |
| tt | 0.795 V | -3.8 mV | -5.6 mV | 4.3 kOhm | 2.2 kOhm |
| ss_hot | 0.345 V | +14.5 mV | +9.6 mV | 4.8 kOhm | 2.8 kOhm |
| ss_hot | 0.57 V | +3.4 mV | +0.7 mV | 4.3 kOhm | 2.6 kOhm |
| ss_hot | 0.795 V | -7.5 mV | -7.0 mV | 5.8 kOhm | 3.2 kOhm |
| ff_cold | 0.345 V | +11.6 mV | +7.6 mV | 3.1 kOhm | 1.7 kOhm |
| ff_cold | 0.57 V | +3.9 mV | +1.9 mV | 2.6 kOhm | 1.5 kOhm |
| ff_cold | 0.795 V | -3.2 mV | -4.7 mV | 2.9 kOhm | 1.5 kOhm |
| ss_cold | 0.345 V | +8.2 mV | +3.8 mV | 5.0 kOhm | 2.5 kOhm |
| ss_cold | 0.57 V | +1.0 mV | -0.9 mV | 3.2 kOhm | 1.8 kOhm |
| ss_cold | 0.795 V | -6.3 mV | -0.1 mV | 4.8 kOhm | 3.5 kOhm |

The second gives the largest magnitude of dum less cp_out over the window (0.345 to 0.795 V in 5 mV steps) with
4 uA and 10 uA drawn from or pushed into dum.

| Corner | 4 uA, before | 4 uA, after | 10 uA, before | 10 uA, after |
|---|---|---|---|---|
| tt | 27.3 mV | 16.8 mV | 49.4 mV | 30.0 mV |
| ss_hot | 33.3 mV | 20.8 mV | 64.2 mV | 38.6 mV |
| ff_cold | 23.6 mV | 14.4 mV | 41.2 mV | 24.6 mV |
| ss_cold | 27.3 mV | 13.9 mV | 55.8 mV | 36.3 mV |

The transient runs 100 ns of idle and then a train of 200 ps pulses on both switch pairs every 3.2 ns, at the three
points. At the end of the idle interval dum sits at its no-load figure above at every corner and point, because the
pump's own difference of its two currents is under 0.8 uA with dum at cp_out. A second run starts from the idle
operating point with dum 75 mV above cp_out. The table gives the range of dum less cp_out over the last four
cycles of the train and the time the start takes to come back within 10 mV and within 1 mV of its final level,
the worst of the three points.

| Corner | Train, before | Train, after | Within 10 mV, before | Within 10 mV, after | Within 1 mV, before | Within 1 mV, after |
|---|---|---|---|---|---|---|
| tt | -6.3 to +13.5 mV | -7.3 to +9.8 mV | 5.3 ns | 3.3 ns | 18.5 ns | 11.3 ns |
| ss_hot | -9.7 to +14.7 mV | -8.6 to +10.6 mV | 11.2 ns | 6.6 ns | 31.2 ns | 23.8 ns |
| ff_cold | -5.4 to +14.0 mV | -6.2 to +10.0 mV | 3.1 ns | 2.0 ns | 13.8 ns | 9.1 ns |
| ss_cold | -8.7 to +8.8 mV | -2.9 to +5.1 mV | 7.0 ns | 5.6 ns | 22.1 ns | 13.4 ns |

With the loop opened at the gates of xm92 and xm97, the loop gain reads 22 to 38 dB at DC, 45 to 112 MHz at unity
and 80 to 90 degrees of phase margin over the four corners and three points, against 20 to 27 dB, 28 to 89 MHz and
83 to 93 degrees before. Every internal node of the followers is a diode node (a1, b1, gtn, gtp) or a source node
(tn, tp, n2, p2), so none can rest at a rail while dum is held.

The followers are class A and can return at most their two tails, about 40 uA. A whole reference cycle with only
one switch pair steered to cp_out leaves the other 60 uA (trim 011) on dum alone. At tt and ss_cold such an interval
of 3.2 ns moved dum by 132 to 168 mV, against 168 to 214 mV before, and dum came back within 1 mV of its level in
10 to 16 ns, against 10 to 27 ns.

The wider gates load cp_out. The pump's capacitance seen from cp_out at 100 MHz and 0.57 V rose from about 40 fF to
105 fF at tt and ss_cold (scratch deck), against the 1 pF of C2. The drawn pump carries the followers in three rows
at the top, the vdd-well PMOS devices, the PMOS pair in its tp well and the NMOS devices. Its outline grew from
124.8 x 184.8 um to 127.8 x 202.4 um, and cp_out carries 28.9 fF of wiring against 22.6 fF. The pump configuration
ends SIGNOFF PASS on this branch (DRC, LVS, pump_mismatch 2.86 % at tt and pump_mismatch_corners 3.42 % over ten
samples a corner, the fault caught), and its extraction gives the same DC figures as the schematic in the
scratch decks.

The pump bench ran on this branch and on its parent with the extracted pump and core. The table gives its figures
without mismatch and with ten samples at tt and ss_cold, and the figures of the dummy-node deck that make pump-dummy
runs (bias block, detector and pump with cp_out held, no mismatch) at ss_cold.

| Figure | Corner | Before | After |
|---|---|---|---|
| static_phase_error, no mismatch | tt | 16.46 ps | 18.46 ps |
| offsets at the five points, no mismatch | tt | -16.46, -10.95, -1.90, +0.05, -8.77 ps | -18.46, -11.98, -2.08, -0.17, -8.86 ps |
| ref_spur, no mismatch | tt | -99.2 dBc | -102.2 dBc |
| static_phase_error, no mismatch | ss_cold | 18.60 ps | 19.44 ps |
| offsets at the five points, no mismatch | ss_cold | +2.08, +13.14, +18.60, +17.01, +8.07 ps | +0.67, +12.55, +19.44, +17.75, +12.01 ps |
| ref_spur, no mismatch | ss_cold | -102.9 dBc | -105.6 dBc |
| static_phase_error, ten samples, worst and sigma | tt | 28.08 ps, 5.83 ps | 26.12 ps, 3.94 ps |
| static_phase_error, ten samples, worst and sigma | ss_cold | 27.89 ps, 5.72 ps | 27.42 ps, 4.40 ps |
| offset at the bottom point, ten samples | ss_cold | -15.58 to +11.22 ps | -11.62 to +7.63 ps |
| dummy_idle_mv | ss_cold | +7.57 | +3.98 |
| dummy_train_mv | ss_cold | -6.39 | -4.17 |

Without mismatch the static offset moves with the dummy node's offset by about +0.6 ps a millivolt, so the top of the
window at ss_cold moved by +3.9 ps as dum came level with cp_out there, and the bottom at tt by -2.0 ps as the
followers' positive offset there shrank. Their tilt had partly cancelled the pump's own offset at those points. With
mismatch the spread of the static phase error fell by a quarter to a third, which fits input pairs of five times the
gate area. The bench without mismatch costs about the same (tt 81 against 75 CPU-s, ss_cold 91 against 82 CPU-s, on a
shared machine), and the dummy-node deck 1309 against 1259 CPU-s at ss_cold.

## 6 Dummy-node bench and the loop at ss_cold

The dummy-node deck became a bench of its own (pump_dummy, bias block, detector and extracted pump, no
mismatch) at every corner, with the project row dummy_offset at 15 mV: the static offset moves by about
0.6 ps a millivolt, so that keeps the dummy node's share of the 40 ps limit near 9 ps. 10 GOhm on every node
cut its run from 1309 to 105 CPU-s at ss_cold and moved no figure by more than 0.05 mV. It reads 9.02, 10.43,
7.45 and 4.19 mV at tt, ss_hot, ff_cold and ss_cold (this design).

In the loop bench's whole deck at ss_cold dum still rose 0.28 V above cp_out. The cause was not the dummy
node's amplifier: the whole deck's operating-point shunts left the pump's source at ten units in place of six,
and the followers can return only their tails (doc/notes/whole-deck-pump-mirror-gates.md). With the mirror
gates preset, dum came within 2 mV of cp_out in the same run. The followers' tilt of up to +9.6 mV at the
bottom of the window at ss_hot remains, and a class AB output would not remove it, since it comes from the
input pairs.
