# Static offset at ss_cold

At the corner of slow devices, 1.14 V and -40 C, the detector and pump settled with the feedback well behind the
reference. Ten mismatch samples on the pump bench gave a static phase error of 18.0 to 41.7 ps, every one of them late
and every worst case at vmid, against 40 ps allowed. Without mismatch the offset at vmid read +26.1 ps, against
+2.8 ps at tt and -4.8 ps at ff_cold (fixed feedback delays on the pump bench's own path, zero of the net charge).

## 1 Cause

The waveforms at the pump switches at zero net charge show that neither switch pair makes before it breaks once the
gate swing is judged against the switch thresholds rather than mid-rail. The NMOS pair has its sources at about 0.4 V,
so a switch conducts only with its gate above about 1.0 V, and the PMOS pair has its sources near 0.75 V, so a switch
conducts only with its gate below about 0.25 V. Both pairs are therefore off together for a while at each edge. The
table gives the time between the dummy switch stopping and the output switch starting, read from the switch currents
at vmid without mismatch, with the 1u pull-up described below.

| Edge | tt | ss_cold |
|---|---|---|
| Sink on (dummy off to output on) | about 15 ps | about 30 ps |
| Source on (dummy off to output on) | about 30 ps | about 80 ps |
| Sink off (output off to dummy on) | about 15 ps | about 30 ps |
| Source off (output off to dummy on) | about 15 ps | about 30 ps |

The end of the source pulse is set by dnb rising, which came through a 1u PMOS (xm76). That edge slowed more at ss
and -40 C than at the other corners, so the source pulse ended late there compared with the sink's, and a stronger
pull-up moves ss_cold about twice as far as ff_cold (section 2).

## 2 Fix

The dnb pull-up is now 2u. The table gives the offset of zero net charge on the pump bench without mismatch for the
values tried. A 3u pull-up centred ss_cold best but took ff_cold to -23.5 ps at the top of the window, so 2u was
taken, which leaves the two sides of the corner spread about equal.

| xm76 | ss_cold, vmid | tt, vmid | ff_cold, vmid | ff_cold, low end | ff_cold, high end | ss_hot, vmid |
|---|---|---|---|---|---|---|
| 1u | +26.1 ps | +2.8 ps | -4.8 ps | not run | not run | not run |
| 2u | +15.6 ps | not run | not run | -18.5 ps | -19.3 ps | not run |
| 3u | +10.3 ps | -8.7 ps | -13.0 ps | -22.4 ps | -23.5 ps | -3.9 ps |

Narrowing the ua pull-down (xm61) from 0.5u to 0.35u moved ss_cold to +14.5 ps and ff_cold to -10.7 ps, about the
same ratio, and was not taken. Narrowing the ub pull-down (xm65) to 0.5u did not move ss_cold.

## 3 Results

The figures below come from the pump bench with the 2u dnb pull-up and the wider follower loads described in the note
on the follower offset (`signoff sim signoff/namlc.toml pump --corner C` with ten mismatch samples, and
`signoff sim benches/crossings.toml pump --corner C --samples 2` at the crossings; schematic detector and pump,
extracted core). Before the change, ss_cold measured 9 of 10 samples with a worst of 41.7 ps.

| Corner | Samples measured | Offsets of the samples | Worst static phase error | Highest reference spur |
|---|---|---|---|---|
| tt | 10 of 10 | -19.0 to +8.4 ps | 19.0 ps | -100.1 dBc |
| ss_hot | 10 of 10 | -20.3 to +17.7 ps | 20.3 ps | -99.2 dBc |
| ff_cold | 10 of 10 | -21.2 to -9.2 ps | 21.2 ps | -99.5 dBc |
| ss_cold | 10 of 10 | +8.4 to +30.8 ps | 30.8 ps | -94.8 dBc |
| ff_hot (crossing, 2 samples) | 2 of 2 | -30.3 to -17.1 ps | 30.3 ps | -99.9 dBc |
| ss_bcs (crossing, 2 samples) | 2 of 2 | -18.0 to +16.4 ps | 18.0 ps | -95.9 dBc |
| ff_wcs (crossing, 2 samples) | 2 of 2 | -20.6 to -13.7 ps | 20.6 ps | -107.4 dBc |

## 4 Open

The break-before-make gaps remain. A switch drive that holds the off-going gate until the on-going one has passed the
switch threshold would remove the corner dependence at its source, where the present output stages only trade one
edge against another.
