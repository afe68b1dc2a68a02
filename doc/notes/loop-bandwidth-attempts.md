# Loop bandwidth with the measured gains

## 1 Design

The loop was planned for an oscillator gain of 750 MHz/V and a detector gain equal to the 60 uA pump current. The
model bench measures both at each corner. Over the voltages where a band can lock, the oscillator gain runs from 350
to 1020 MHz/V, highest near vmid on the steep part of the varactor and lowest at the top of the window, and the
detector's gain at its lock point is 1.3 to 1.4 times the DC pump current (see the note on the detector gain near
lock). With R1 at 6 kOhm the widest band came out above 4.5 MHz. R1 is now rppd w=1u, l=19.0u (4.95 kOhm at tt)
and C1 69 pF, while the pump reference of the bias block keeps its ten sections at l=23.08u, so Icp·R1 still tracks
and sits at 0.83 of the plan.

| Item | Plan | Now |
|---|---|---|
| R1 | 6.0 kOhm, l=23.1u | 4.95 kOhm, l=19.0u |
| C1 | 60 pF, twelve 57.7 um plates | 69 pF, twelve 61.9 um plates |
| C2, R3, C3 | 3 pF, 2 kOhm, 0.8 pF | unchanged |
| Zero | 0.44 MHz | 0.47 MHz |

## 2 Results

The figures below come from the model bench (signoff sim at each corner, schematic blocks, model loop analysis, pump
trim 011) on the circuits as they stand, with the detector read at its settled crossing.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_min_mhz | 2.28 | 1.99 | 1.60 |
| bandwidth_max_mhz | 4.27 | 3.71 | 4.15 |
| phase_margin_min_deg | 59.2 | 59.1 | 54.2 |
| Oscillator gain at lock (MHz/V) | 543 to 1020 | 551 to 1024 | 353 to 989 |
| Detector gain at lock (uA) | 86.2 | 66.8 | 96.4 |
| Static offset of detector and pump (ps) | 1.4 | 5.1 | -7.0 |

The widest band is at tt and the narrowest at ff_cold, so the margins to the two limits are 5 % (4.27 against
4.5 MHz) and 7 % (1.60 against 1.5 MHz). The ratio of 4.5 to 1.5 MHz leaves little more room than the gain spread
of ff_cold (2.8:1) needs, so a further shift of R1 trades one margin for the other.

## 3 Attempts

Attempts 1 and 2 were judged by the loop analysis on the blocks measured for attempt 0. The detector figures of
attempts 0 and 3 were read as straight lines over ±30 and ±50 ps, before the bench read the slope at the crossing,
and the detector and pump circuits changed between the runs, so the rows are not strictly comparable. Attempt 4
read the slope at a crossing that the pump had not yet settled to (see the note on the detector gain near lock),
and attempts 4a and 5 read it at the settled crossing.

| Attempt | Change | tt | ss_hot | ff_cold | Result |
|---|---|---|---|---|---|
| 0 | plan: R1 6 kOhm, C1 60 pF, C2 3 pF | 2.45 to 4.51 MHz, 56.0° | 2.31 to 4.18 MHz, 54.8° | 1.76 to 4.64 MHz, 55.3° | high limit missed at tt and ff_cold |
| 1 | C2 4 pF | 2.46 to 4.39 MHz, 52.4° | 2.31 to 4.03 MHz, 51.0° | 1.76 to 4.57 MHz, 53.4° | missed at ff_cold; C2 5 pF reaches 4.46 MHz at 47.9° |
| 2 | C1 90 pF and C2 4 pF | 2.41 to 4.40 MHz, 54.8° | 2.28 to 4.05 MHz, 52.9° | 1.66 to 4.57 MHz, 57.0° | missed at ff_cold; C1 moves the zero, not the crossover |
| 3 | R1 0.9 times (l=20.8u), C1 66 pF | 2.43 to 4.53 MHz, 57.6° | 2.31 to 4.25 MHz, 56.4° | 1.65 to 4.35 MHz, 55.1° | missed at tt, with the detector's gain then at 84 uA |
| 4 | R1 l=19.8u, C1 66 pF | 1.99 to 3.70 MHz, 59.3° | 1.66 to 3.06 MHz, 59.8° | 1.63 to 4.23 MHz, 54.0° | met, but with the detector's gain read off its settled crossing (71.5, 52.8 and 94.2 uA) |
| 4a | attempt 4 with the detector read at its settled crossing (86.2, 66.8 and 96.4 uA) | 2.38 to 4.44 MHz, 58.2° | 2.07 to 3.86 MHz, 58.1° | 1.66 to 4.33 MHz, 54.3° | met with 1.4 % to spare at tt |
| 5 | R1 l=19.0u, C1 69 pF (zero kept at 0.47 MHz) | section 2 | section 2 | section 2 | met, margins 5 and 7 % |

C1 and C2 alone cannot hold the widest band under 4.5 MHz, because the crossover is set by Icp·R1 and the two gains,
and a larger C2 costs margin before it lowers the bandwidth enough. The change therefore falls on R1. The bias
block's comment that its sections have exactly R1's geometry no longer holds, since only the width is shared now.
