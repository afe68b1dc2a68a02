# Pump bench slope read from two close cycles

With ten mismatch samples at ss_cold on the pump bench (schematic detector and pump, extracted core), sample 6
stopped on the bench's check "charge does not fall as the feedback lags" at the low end of the control window. The
other nine samples measured, the worst at 41.7 ps.

## 1 Cause

The bench read the detector's slope as the secant between the first and last of the last three servo cycles, and
used it whenever those two offsets lay more than 1 ps apart. In sample 6 the three cycles read the offsets and net
charges below. The offset hardly moved, while the charge of one cycle scattered by 0.2 fC, so the secant came out
positive.

| Cycle | Offset (ps) | Net charge (fC) |
|---|---|---|
| 5 | 8.57 | 0.002 |
| 6 | 8.40 | 0.201 |
| 7 | 10.06 | 0.172 |

The detector itself has no dead zone there. The same sample and window point were rerun with the servo switched off
and the feedback held at fixed delays, seven cycles each. The mean net charge fell steadily with the offset, with a
slope of 60 to 100 uA and no flat step, as the table below shows (the design before the change to the detector's dnb
stage). At a fixed delay the charge of single cycles still scattered by up to 0.33 fC, about 5 ps of offset, which is the step-size noise of the transient at the
slow corner and not a property of the circuit.

| Offset (ps) | -33.7 | -23.4 | -13.7 | -3.5 | 6.8 | 11.7 | 16.8 | 21.5 | 26.7 | 36.4 |
|---|---|---|---|---|---|---|---|---|---|---|
| Mean net charge (fC) | 2.76 | 2.15 | 1.59 | 0.98 | 0.26 | -0.07 | -0.54 | -0.85 | -1.19 | -1.81 |
| Spread of single cycles (fC) | 0.12 | 0.16 | 0.05 | 0.09 | 0.16 | 0.24 | 0.16 | 0.33 | 0.30 | 0.24 |

The pfd_pump block bench at ss_cold (no mismatch) reads a reset pulse of 255 ps and a detector gain near zero
offset of 1.14 times the pump current, so the reset path without a delay chain still gives both pump switches a full
pulse at the slow, cold corner. No reset delay was added, because a longer overlap would raise the offset from pump
current mismatch in proportion.

## 2 Fix

The bench now takes the secant across every servo cycle of a point's run, and only where the offset moved by 10 ps or
more. Otherwise it uses the nominal detector gain. The zero is the mean of the zeros read from the last two cycles
along that slope, which halves the effect of the scatter. The check on the sign of the slope stays, and over 10 ps it
still catches a flat or reversed characteristic. The pfd_pump bench prints pfd_gain_min, the smallest slope between
neighbouring offsets of its sweep from -10 to +10 ps at vmid, over the pump current, so that a dead zone shows as a
value near zero.

Rerun on the recorded waveforms of sample 6, the new reading gives 12.4, 17.9, 22.0, 16.7 and 6.9 ps over the five
points.

## 3 Dead zone on the block bench

The table gives the figures of the pfd_pump block bench on the present detector and pump (`signoff sim
benches/blocks.toml pfd_pump --corner C`, schematic, no mismatch). pfd_gain_min stays within 3 % of pfd_gain_zero at
every corner, so the characteristic has no flat step between -10 and +10 ps.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| pfd_gain_min | 1.42 | 1.17 | 1.69 | 1.18 |
| pfd_gain_zero | 1.44 | 1.18 | 1.73 | 1.20 |
| reset_pulse_ps | 188.6 | 262.7 | 139.7 | 255.4 |
