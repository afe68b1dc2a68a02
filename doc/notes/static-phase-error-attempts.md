# Static phase error of the detector path

## 1 Design

The PFD's nand drives the reset line directly, and each precharged node sees only its reset inverter (upi, dni) and
the two output stages. The pump is wired as in pll_core, so up and upb (rising fast) drive the NMOS sink pair and dn
and dnb (falling fast) drive the PMOS source pair. Each pair closes its new path before it opens the old one. The
steering switches are NMOS 4u and PMOS 8u (l=0.13u, ng=4), which keeps the cascode drains cn and cpn within about
100 mV through the edges. The bench takes ib_cp and vmid from the bias block.

## 2 Results

The figures below come from the pfd_pump block bench on the schematics (`signoff sim benches/blocks.toml pfd_pump`).
The static phase error is the worst of the low, vmid and high ends of the control window.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_ps | -16.6 | 18.5 | -17.6 |
| static_phase_vmid_ps | 6.2 | 18.5 | -2.4 |
| static_phase_low_ps | -2.6 | 14.2 | -7.9 |
| static_phase_high_ps | -16.6 | -13.7 | -17.6 |
| reset_pulse_ps | 167.8 | 233.5 | 124.6 |
| mismatch_max_pct | 1.19 | 1.63 | 1.25 |
| icp_up_mid_ua / icp_dn_mid_ua | 60.73 / 60.36 | 60.80 / 60.43 | 60.87 / 60.47 |

The reset pulse still misses the 100 to 150 ps aimed for at tt and the 200 ps aimed for at ss_hot. Note that
reset_pulse_ps averages the high widths of up and dn at vdd/2, which the deliberate skew makes unequal (at tt the
sink pair overlaps for about 188 ps and the source pair for about 174 ps, measured at the crossings of each pair).

## 3 Attempts

Each attempt was checked first with one detector path at zero offset and vmid, with the loop's wiring. The
figure is the net charge left in the filter a cycle, positive where the source delivers more than the sink. About
0.06 fC is 1 ps at 60 uA.

| attempt | change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | starting point, loop wiring | 10.2 fC | not run | not run |
| 1 | output skew turned round for the loop wiring | 3.52 fC | not run | not run |
| 2 | delay chain removed, nand drives rstb, upi and dni 2u/1u | 3.18 fC, overlap 165 ps | not run | not run |
| 3 | ub and db resized so the slow edge of each pair starts earlier | 2.09 fC | not run | not run |
| 4 | attempt 3 with switches NMOS 4u and PMOS 8u | 0.50 fC | 1.61 fC | -0.57 fC |

Shortening the overlap from 257 to 165 ps (attempt 2) moved the charge by only 0.3 fC, so the charge came from
the edges and not from current mismatch during the overlap. The single-path waveforms showed its source. Whenever
both switches of a pair were partly off, the cascode drain (cn or cpn) fell by up to 120 mV. It recovered over
about 300 ps through whichever switch was on by then, because the cascode and mirror nodes behind it are slow. The
sink lost about 2 fC a cycle this way. The follower offset (dum minus cp_out) was under 5 mV and is not a main term.

Attempt 4 went into the block files and the full bench (section 2).

## 4 Open

The static phase error is within about 18 ps at the three corners, with ss_hot at 18.5 ps on the edge of that aim.
The spread between corners comes from the edge timing of the skewed output stages. The reset pulse still misses its
aim at tt and ss_hot. The next step would be a lighter output stage on the precharged nodes (a small inverter
ahead of each output pair), which would shorten the pulse, and then a fresh balance of the skew at ss_hot. Mismatch
samples were not run.
