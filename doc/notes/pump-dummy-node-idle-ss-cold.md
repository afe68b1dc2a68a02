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
