# Pump bench run cost on the RF core

The pump bench holds the extracted core only as the load on vmid and vctrl, with its tank ends tied. The varactors
load vctrl, the replica loads vmid, and the cross-coupled pairs and bank switches carry no signal. The detector deck
now puts the pairs and bank switches on the kit's quasi-static form and keeps the varactors on the RF form
(namlc.fingers.quiet_load, written to pump_cells.spice in the run folder). Its time step is set by a truncation error
70 times tighter than ngspice's default (trtol=0.1), with a limit of 40 ps. The two oscillator-gain runs keep the
whole core on the RF form.

## 1 Where the time went

On the RF form the bank switches of the tied tank held the step near 1.4 ps over the whole cycle, between pulses as
much as over them. Every form loaded the matrix in about 2.4 ms a Newton iteration, so the cost followed the number
of steps. The table gives point 0 of the detector deck (20.5 ns, six reference cycles) at ss_cold, sample 1, run by
hand with `.option acct` (schematic detector and pump, extracted core, 6cc5f8d, on a machine shared with other runs).

| Core in the deck | trtol | Step limit | Accepted steps | Rejected steps | Iterations | CPU-s |
|---|---|---|---:|---:|---:|---:|
| RF form (as in CI) | 1 | 200 ps | 10770 | 4746 | 38194 | 110 |
| quasi-static | 1 | 200 ps | 679 | 162 | 4342 | 12 |
| varactors on the RF form, the rest quasi-static | 1 | 200 ps | 713 | 170 | 4609 | 13 |
| the same | 1 | 10 ps | 2227 | 4 | 7262 | 15 |
| the same | 1 | 5 ps | 4284 | 4 | 11905 | 25 |
| varactors and pairs on the RF form, switches quasi-static | 1 | 200 ps | 724 | 164 | | 9 |
| varactors and switches on the RF form, pairs quasi-static | 1 | 200 ps | 11705 | 5178 | | 85 |

The varactors and pairs on the RF form leave the step as on the quasi-static form, and the bank switches alone hold
it down. They are off in band 0, with their drains and sources held at the supply through the 40 um bias resistors.

At tt the RF form did not hold the step down (1149 steps for point 0 against 10372 at ff_cold and 10770
at ss_cold, sample 1), which is why tt cost a third of the cold corners. Each of the six operating points of a sample
(the R1 probe and one for each point) takes about 1 CPU-s of gmin stepping, some 500 iterations.

## 2 Step control

With the limit at 200 ps, the cheaper forms let the step grow to about 12 ps over the pulse and to 100 ps and more
between pulses. The charge of single cycles then scattered (sample 1 at ss_cold read 0.34 fC in its last cycle
against 0.09 fC on the RF form), and that is how three samples on the quasi-static copy stopped with "the zero lies
beyond a cycle". A fixed limit alone had to go below 10 ps before the zero agreed at ff_cold. A tighter truncation
error takes steps of a few ps over the pulse and at the feedback's falling edge, and long ones between. The table
gives point 0 at ff_cold, sample 1, with the varactors on the RF form and the rest quasi-static (6cc5f8d by hand,
and the bench on this branch for the 10 ps row).

| trtol | Step limit | Zero (ps) | Ripple (uV) | Accepted steps | CPU-s |
|---|---|---:|---:|---:|---:|
| RF core, CI's deck: 1 | 200 ps | -14.80 | 3.53 | 10372 | |
| 1 | 10 ps | -15.98 | 2.18 | 2280 | |
| 1 | 5 ps | -15.04 | 2.78 | 4284 | |
| 1 | 3 ps | -14.97 | 2.80 | 7021 | |
| 0.2 | 20 ps | -15.12 | 2.97 | 1832 | 18.5 |
| 0.1 | 40 ps | -15.02 | 2.72 | 1714 | 17.8 |
| 0.1 | 100 ps | -15.02 | 2.63 | 1524 | 18.3 |
| 0.05 | 60 ps | -14.98 | 2.71 | 1940 | 20.0 |

The bench takes trtol=0.1 and 40 ps. A longer limit saves no time, because more steps are rejected. The ripple of point
0 is the smallest of the window, and the spur is read at the point of largest ripple.

## 3 Comparison of the two forms

The table gives both forms on the same samples (`signoff sim signoff/namlc.toml pump --corner C --samples 2`,
schematic detector and pump, extracted core). The RF form is the deck of 6cc5f8d, and the new form is this branch. The
static offset is that of the worst point of the window, with its sign. The CPU time is that of the whole sample,
detector deck and oscillator runs together.

| Corner | Sample | Offset, RF (ps) | Offset, new (ps) | Spur, RF (dBc) | Spur, new (dBc) | CPU-s, RF | CPU-s, new |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1 | -12.15 | -11.12 | -91.15 | -91.37 | 74.8 | 78.6 |
| tt | 2 | -12.20 | -11.99 | -90.97 | -90.99 | 65.6 | 80.4 |
| ss_hot | 1 | -9.98 | -9.40 | -91.15 | -91.11 | 167.0 | 79.3 |
| ss_hot | 2 | -12.10 | -11.84 | -90.37 | -90.42 | 177.8 | 78.1 |
| ff_cold | 1 | -14.80 | -15.02 | -91.58 | -91.57 | 335.1 | 108.6 |
| ff_cold | 2 | -16.08 | -15.99 | -91.34 | -91.33 | 332.0 | 102.4 |
| ss_cold | 1 | 20.51 | 20.54 | -90.76 | -90.77 | 366.3 | 100.5 |
| ss_cold | 2 | 20.26 | 20.37 | -90.55 | -90.59 | 355.4 | 104.8 |

At every point of the window the two forms agree within 0.35 ps at ff_cold and ss_cold and within 0.6 ps at ss_hot.
At tt they differ by up to 1.4 ps, because there the RF form did not hold the step down and CI's deck ran with the
long steps of section 2. The RF core with the new step control (tt, sample 1, by hand) read the five points within
0.15 ps of the new form. At ss_hot, sample 1, the RF core with the new step control read point 0 at -1.98 ps
against -1.91 on the new form and -1.85 in CI's deck, in 83487 steps against 1607.
The spread between samples is 4.7 to 7.3 ps (sigma of static_phase_error over 10 samples).

With 10 samples the new form measured every sample at every corner. Its worst samples agree with those of CI at
d211a54 on the RF form, as the table shows (this branch, `--samples 10`).

| Corner | Worst static phase error, CI (ps) | Worst static phase error, new (ps) | Sample | Highest spur, new (dBc) |
|---|---:|---:|---:|---:|
| tt | 27.9 | 27.57 | 6 | -89.59 |
| ss_hot | 30.0 | 30.06 | 6 | -88.85 |
| ff_cold | 28.0 | 27.86 | 6 | -89.42 |
| ss_cold | 36.9 | 36.95 | 5 | -87.98 |

CI's worst sample at ss_cold (36.9 ps) was among the three that stopped on the quasi-static copy with the old step
control. Here every sample measured, and that figure stays the worst.

## 4 Cost per corner

The table gives the CPU time of the pump bench with 10 samples. The CI column is CI's run at d211a54. The other
columns are runs on this machine, shared with other runs, two samples at a time, so they read 10 to 80 % above CI's
for the same deck (RF form: 70, 172, 334 and 361 CPU-s a sample at tt, ss_hot, ff_cold and ss_cold, against 63, 106,
186 and 202 in CI).

| Corner | CI at d211a54 (CPU-s) | This branch, detector deck (CPU-s) | This branch, oscillator runs (CPU-s) | This branch, total (CPU-s) |
|---|---:|---:|---:|---:|
| tt | 629 | 570 | 262 | 840 |
| ss_hot | 1063 | 535 | 206 | 749 |
| ff_cold | 1856 | 633 | 288 | 930 |
| ss_cold | 2022 | 730 | 361 | 1104 |
| Sum | 5570 | 2468 | 1117 | 3623 |

On the same samples and machine the detector deck went from 672.6 to 135.4 CPU-s at ss_cold (samples 1 and 2), from
595.6 to 146.4 at ff_cold and from 302.0 to 109.3 at ss_hot, and rose from 85.9 to 110.3 at tt with the tighter
truncation error. Scaled by the ratio of the whole samples on this machine, CI's 5570 CPU-s would come to some 2400.

The oscillator-gain runs now hold about a third of the bench. They run the oscillating core on the RF form at 50 steps
a cycle. On the form of the detector deck they took half the time (tt and ss_cold, sample 1, by hand), but read band 0
some 45 to 90 MHz low and the gain 3.3 and 4.8 % low, so they stay on the RF form. Most of the detector deck's
remaining steps lie over the pulse and around the reference's and feedback's falling edges, which the bench's sources
place 1.5 to 1.7 ns after the reference edge.
