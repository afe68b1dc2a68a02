# Loop bandwidth with the measured gains

## 1 Design

The loop was planned for an oscillator gain of 750 MHz/V and a detector gain equal to the 60 uA pump current. The
model bench measures both at each corner. Over the voltages where a band can lock, the oscillator gain runs from 350
to 1020 MHz/V, highest near vmid on the steep part of the varactor and lowest at the top of the window, and the
detector's gain at its lock point is 1.0 to 1.3 times the DC pump current (see the note on the detector gain near
lock). With R1 at 6 kOhm the widest band came out above 4.5 MHz. R1 is now rppd w=1u, l=19.8u (5.16 kOhm at tt)
and C1 66 pF, while the pump reference of the bias block keeps its ten sections at l=23.08u, so Icp·R1 still tracks
and sits at 0.86 of the plan.

| Item | Plan | Now |
|---|---|---|
| R1 | 6.0 kOhm, l=23.1u | 5.16 kOhm, l=19.8u |
| C1 | 60 pF, twelve 57.7 um plates | 66 pF, twelve 60.5 um plates |
| C2, R3, C3 | 3 pF, 2 kOhm, 0.8 pF | unchanged |
| Zero | 0.44 MHz | 0.47 MHz |

## 2 Results

The figures below come from the model bench (schematic blocks, model loop analysis, pump trim 011) with the detector
and pump as they stood on the working tree at the time of the run.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_min_mhz | 1.99 | 1.66 | 1.63 |
| bandwidth_max_mhz | 3.70 | 3.06 | 4.23 |
| phase_margin_min_deg | 59.3 | 59.8 | 54.0 |
| Oscillator gain at lock (MHz/V) | 543 to 1020 | 551 to 1024 | 353 to 989 |
| Detector gain at lock (uA) | 71.5 | 52.8 | 94.2 |
| Static offset of detector and pump (ps) | 35 | 70 | 8 |

The spread between corners now comes mostly from where the static offset places lock on the detector's curve: its
slope is about 1.4 times the DC current within 20 ps of zero offset and falls to the DC current beyond 60 ps. A
detector centred at every corner would raise the gain at lock at tt and ss_hot, and the bandwidth with it, so the
rows must be read again once the detector and pump are final.

## 3 Attempts

Attempts 1 and 2 were judged by the loop analysis on the blocks measured for attempt 0. The detector figures of
attempts 0 and 3 were read as straight lines over ±30 and ±50 ps, before the bench read the slope at the crossing,
and the detector and pump circuits changed between the runs, so the rows are not strictly comparable.

| Attempt | Change | tt | ss_hot | ff_cold | Result |
|---|---|---|---|---|---|
| 0 | plan: R1 6 kOhm, C1 60 pF, C2 3 pF | 2.45 to 4.51 MHz, 56.0° | 2.31 to 4.18 MHz, 54.8° | 1.76 to 4.64 MHz, 55.3° | high limit missed at tt and ff_cold |
| 1 | C2 4 pF | 2.46 to 4.39 MHz, 52.4° | 2.31 to 4.03 MHz, 51.0° | 1.76 to 4.57 MHz, 53.4° | missed at ff_cold; C2 5 pF reaches 4.46 MHz at 47.9° |
| 2 | C1 90 pF and C2 4 pF | 2.41 to 4.40 MHz, 54.8° | 2.28 to 4.05 MHz, 52.9° | 1.66 to 4.57 MHz, 57.0° | missed at ff_cold; C1 moves the zero, not the crossover |
| 3 | R1 0.9 times (l=20.8u), C1 66 pF | 2.43 to 4.53 MHz, 57.6° | 2.31 to 4.25 MHz, 56.4° | 1.65 to 4.35 MHz, 55.1° | missed at tt, with the detector's gain then at 84 uA |
| 4 | R1 l=19.8u, C1 66 pF | section 2 | section 2 | section 2 | met |

C1 and C2 alone cannot hold the widest band under 4.5 MHz, because the crossover is set by Icp·R1 and the two gains,
and a larger C2 costs margin before it lowers the bandwidth enough. The change therefore falls on R1. The bias
block's comment that its sections have exactly R1's geometry no longer holds, since only the width is shared now.
