# vmid settling onto C1 is bounded by the hold switch itself

C1 (60 pF) charged from 0 V through exactly 1.4 kOhm needs ln(0.6 V / 5 mV) time constants of 84 ns,
which is 0.40 us even from an ideal source. The 0.4 us figure therefore holds only for hold switches
somewhat below 1.4 kOhm. The bias bench prints this ideal bound beside the simulated settling time
(0.42 us from 0 V, 0.43 to 0.48 us from vdd, where the class-A sink limits the slew), so the share of
the buffer is visible. The loop filter's switches should stay at or below about 1.3 kOhm.

The hold case of the bias bench now loads vmid with the loop filter itself (its hold switches, C1, C2, R1, R3
and C3) and with the core's varactor replica, whose tank ends are tied so that the core does not oscillate
through the 1.5 us run. All filter nodes start at 0 V or at vdd. The ideal bound is no longer printed, and the
settling of vctrl is printed beside that of C1. The bias bench gives these times to within 5 mV (schematic).

| Corner | C1 from 0 V (us) | C1 from vdd (us) | vctrl from 0 V (us) | vctrl from vdd (us) |
|---|---|---|---|---|
| tt | 0.21 | 0.30 | 0.09 | 0.18 |
| ss_hot | 0.34 | 0.40 | 0.17 | 0.23 |
| ff_cold | 0.11 | 0.20 | 0.04 | 0.19 |
| ss_cold | 0.99 | 1.14 | 0.76 | 0.95 |

At ss_cold the transmission gates pass mid-rail with both devices near threshold, so C1 settles in 1.14 us, which
is beyond the 0.6 us that the lock-time budget gives the settle step. This is not changed here.
