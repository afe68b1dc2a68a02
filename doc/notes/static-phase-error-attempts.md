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

## 5 Switch overlap of the source pair

The files above were taken as the starting point and four resizings of the output stages were tried, each in a
single-path run at tt with zero offset. These runs feed ib_cp from a fixed 10 uA reference in place of the bias
block and start the filter at 0.6155 V (the loop's locked vctrl) and at vmid + 0.225 V. The figure is the net
filter charge a cycle as in section 3, so about 0.06 fC is 1 ps.

| attempt | change to the PFD output stages | 0.6155 V | 0.825 V |
|---|---|---|---|
| 0 | section 1 as it stands | 0.48 fC | -1.28 fC |
| 5 | da PMOS 2u, da NMOS 1u, db PMOS 2u | 3.12 fC | 1.93 fC |
| 6 | da PMOS 1.5u, da NMOS 1.3u, db PMOS 2u | 2.33 fC | 0.92 fC |
| 7 | attempt 6 with ub PMOS 4u and ub NMOS 0.5u | 2.17 fC | not run |
| 8 | da PMOS 1.2u, da NMOS 1.6u, db PMOS 1.5u, ub as in attempt 7 | 1.29 fC | not run |

In the starting circuit dn is high for only 89 ps (165 to 254 ps after the reference edge at tt), while dnb holds
the source's output switch on for 224 ps. Both source switches therefore conduct for about 135 ps a cycle, against
86 ps for the sink pair, and the share of current that reaches cp_out in that time moves with the switch thresholds
and with cp_out. Widening dn (attempts 5 and 6) cut the change from 0.6155 V to 0.825 V from 1.76 fC to 1.18 fC,
but it let the source deliver 2 to 3 fC more a cycle. The sink gains little from a wider upb pulse (0.37 fC for 30 ps
in attempt 7), because its cascode drain still collapses at the edges. None of the attempts beat the starting
circuit at 0.6155 V, so the block files were left unchanged and the full bench was not rerun.

A scratch run with the dummy-node follower replaced by an ideal unity-gain source (a diagnostic only, never a design
option) gave 0.57 fC at 0.6155 V and -0.63 fC at 0.825 V. The follower leaves dum 2.6 mV below cp_out at 0.6155 V and
8.7 mV below at 0.825 V, and that offset accounts for about a third of the charge change over the window. A follower
with less offset at the top of the window would therefore widen the margin at the high end, so that the source pair
could then be rebalanced to bring the tt offset towards zero.

## 6 Input stacks of the two flip-flops

The two flip-flops are drawn alike, but qu carries more gate load than qd (about 11.2 um of gate width against
7.5 um), because the up output stage is the heavier one. In the single-path run at tt with zero offset and the
filter at 0.6155 V, qu therefore falls 4.4 ps after qd. Delaying the reference side raises the offset (the
detector then sees the reference later), so the offset is lowered by a faster reference side or a slower feedback
side. Both were tried with the evaluate stacks (xm5 to xm7 and xm25 to xm27), with the results below.

| evaluate stack | net charge at 0.6155 V | qu fall minus qd fall |
|---|---|---|
| as drawn, 2u on both sides | 0.48 fC | 4.4 ps |
| reference 2.8u | -1.38 fC | -4.2 ps |
| reference 2.4u | -0.58 fC | not read |
| reference 2.2u | -0.09 fC | 1.6 ps |
| feedback 1.5u | -1.30 fC | -4.8 ps |
| feedback 2.5u | 1.66 fC | not read |

With the reference stack at 2.8u the charge at 0.825 V moved from -1.28 to -3.00 fC, about as much as at
0.6155 V. A change of input timing therefore shifts the offset by the same amount over the whole window, and it
cannot reduce the spread across the window. The reference stack at 2.2u was run on the full bench at the three
corners. The table below gives its offsets (low end, vmid and high end of the window) next to the figures of
section 2.

| corner | section 2 | reference stack 2.2u | change of the worst |
|---|---|---|---|
| tt | -2.6 / +6.2 / -16.6 ps | -10.3 / -1.2 / -23.8 ps | 7.2 ps worse |
| ss_hot | +14.2 / +18.5 / -13.7 ps | +3.5 / +8.3 / -24.0 ps | 5.5 ps worse |
| ff_cold | -7.9 / -2.4 / -17.6 ps | -13.7 / -8.2 / -23.0 ps | 5.4 ps worse |

The shift on the full bench (7.4 ps at tt, 10.2 ps at ss_hot and 5.8 ps at ff_cold) is larger than the 2.8 ps
change of the qu fall, because the pump's switch edges amplify it. The vmid offset at tt falls under 3 ps, but the
high end of the window gets worse by the same amount at every corner, so the change was not taken into the block
file. The offset at vmid and the worst offset over the window pull in opposite directions. At tt the three points
lie between -16.6 and +6.2 ps, so the worst over the window would only fall with a positive shift, which would move the
loop's lock point further from zero. Centring both needs a smaller spread across the window, which lies in the pump
(section 5), and not a timing change in the detector.
