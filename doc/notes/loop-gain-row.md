# Row on the loop's proportional path

## 1 Design

The loop's crossover is set by the detector current times R1 and by the oscillator gain over N. The pump
reference forces vdd/2 across rppd sections of R1's width, so Icp·R1 follows only the supply, and the row
icp_r1 judges it as a share of vdd. The loop gain bench measures the pump's source and sink currents at vmid
with the pump trim at reset, from the same DC sweep of cp_out that the model bench fits, and takes their mean
as the model's loop analysis does. R1 is read in place by the AC fit of the model bench, on the filter alone
with hold low and an ideal 3.5 pF on vctrl. The sweep starts at 1 kHz, a decade below the model bench's, so
the zero stays inside it with R1 ten times too large. Every block is on the schematic.

The figures below come from the loop gain bench (signoff sim at each corner, commit accc01e, schematic).

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| vmid (V) | 0.600 | 0.570 | 0.630 | 0.570 |
| Icp source, sink (µA) | 60.87, 60.56 | 51.99, 51.69 | 71.76, 71.38 | 52.73, 52.49 |
| R1 (kΩ) | 4.643 | 5.197 | 4.151 | 5.057 |
| Icp·R1 (mV) | 281.9 | 269.4 | 297.1 | 266.0 |
| Icp·R1 over vdd (%) | 23.49 | 23.63 | 23.58 | 23.34 |
| CPU time (s) | 4.1 | 3.9 | 3.6 | 3.7 |

The pump currents agree with the model bench's to 0.1 µA and R1 with its fit to 0.3 % (CI on edec851, model
bench, where the core loads vctrl).

## 2 Bounds

A single bound in mV cannot serve. Icp·R1 reads 297 mV at ff_cold, above the 293 mV at which ss_cold's
widest band would reach 4.5 MHz, because the two corners differ in vdd. As a share of vdd the four corners lie
within 1.3 % of each other.

The bounds come from the model's loop analysis (namlc/loopcalc.py) at each corner, with R1, C1, C2, R3, C3 and
the detector's gain near lock from the CI run on edec851. The oscillator gain that gives the run's smallest
and largest bandwidth is solved first. It agrees with the run's smallest and largest gain within 2 MHz/V,
since the extremes of the bandwidth sit at the extremes of the gain. R1, and then the detector current, is
then scaled alone until that bandwidth reaches 1.5 or 4.5 MHz. The factor closer to 1 of the two bounds the
corner, and the corner's share times its factors gives the range in the table.

| Corner | Bandwidth, smallest and largest (MHz) | Gain at both (MHz/V) | Factor down, by Icp and by R1 | Factor up, by Icp and by R1 | Range (% of vdd) |
|---|---|---|---|---|---|
| tt | 2.110, 3.893 | 536, 1007 | 0.676, 0.534 | 1.160, 1.172 | 15.88 to 27.25 |
| ss_hot | 1.723, 3.642 | 482, 1038 | 0.857, 0.827 | 1.249, 1.295 | 20.26 to 29.52 |
| ff_cold | 2.201, 3.835 | 528, 955 | 0.625, 0.321 | 1.176, 1.184 | 14.74 to 27.73 |
| ss_cold | 1.875, 4.112 | 562, 1257 | 0.781, 0.726 | 1.101, 1.114 | 18.23 to 25.69 |

The bandwidth moves as Icp·R1 to the power 0.73 to 0.95, less at the low end, where the zero lies closer to
the crossover. The row takes the overlap of the four ranges, 20.26 to 25.69 %, rounded inward to 20.3 and
25.6 %. ss_hot sets the lower bound and ss_cold the upper. At the two bounds, the loop at each corner's
extreme points keeps 1.50 to 4.50 MHz and at least 54.0° of phase margin (ff_cold, lower bound, R1 scaled).

## 3 What the row leaves out

The row holds the bandwidth rows only against Icp·R1 moving alone. The detector's gain over the DC pump
current (1.28 to 1.41 on edec851), the oscillator gain, C1, C2 and C3 lie outside it, and the model bench
remains the judge of bandwidth and phase margin. With R1 ten times too large, the bench reads 231.7 % at tt
and 230.3 to 233.7 % over the four corners (faults check on a patched copy, commit aaa891f).
