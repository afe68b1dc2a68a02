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

## 7 Window and mismatch on the pump bench

From here on the figures come from the pump bench (benches/pump.py, schematic). It holds the transistor bias,
reference buffer, detector, pump, filter and oscillator core in one ngspice session a sample, and servos the feedback
edge at five points from vwin_lo to vwin_hi until the net filter charge a cycle is zero. The offset is the feedback
edge less the buffered reference edge at the detector's inputs, as in the loop bench. The bias block then had its
1 kOhm window divider, so the window at tt was 0.374 to 0.824 V. The table gives the files as they stood (the
design of sections 1 and 2), without mismatch.

| corner | offsets at the five points (ps) | worst |
|---|---|---|
| tt | -1.8 / +2.6 / +7.4 / -0.1 / -17.2 | 17.2 |
| ss_hot | +17.1 / +21.6 / +22.7 / +14.0 / -8.6 | 22.7 |
| ff_cold | -9.7 / -6.9 / -4.7 / -10.5 / -21.7 | 21.7 |

Ten mismatch samples at ss_hot gave a worst of 46.4 ps (samples between 17.1 and 46.4 ps), so the 40 ps row failed
with mismatch although every nominal figure met it. Runs with mismatch switched off block by block (mm_ok=0 on every
other device, six samples each, ss_hot, vmid) put the spread in the pump: about 7.6 ps (one sigma) from its
reference and bias devices, 3.8 ps from the four switches, 5.1 ps from the detector, and under 1.5 ps from the
mirrors, the follower, the bias block and the reference buffer. The samples with the largest offsets had source and
sink currents 5 to 6 % apart (for example 54.6 against 51.3 uA).

## 8 Attempts on mismatch, window and corners

| attempt | change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 9 | pump current units at four times the area (below) | nominal 17.3, 10 samples 43.0 | nominal 21.9, 10 samples 38.3 | nominal 21.9, 10 samples 45.0 |
| 10a | follower replaced by a proportional current balance loop | nominal 9.3 | nominal 26.1, 8 samples up to 122 | not run |
| 10b | current balance loop with an integrator (PI) | operating points only | operating points only | operating points only |
| 10c | follower at three times the current, longer loads | operating points only | nominal 25.4 | nominal 24.5 |
| 11 | attempt 9, db pull-down 4u, feedback evaluate stack 2.9u | nominal 8.8, 10 samples 31.7 | nominal 13.5, 10 samples 31.9 | nominal 13.9, 10 samples 33.0 |

Each figure is the worst offset over the five points, in ps. Attempts 9 and 10 ran on an earlier version of the
bench, whose servo sampled the charge at 0.75 ns (see the note on the pump bench servo). Samples rerun on the final
version agree within 0.6 ps.

Attempt 9 drew the NMOS units that set the currents (the reference diode, the unit that feeds the PMOS reference, the
bias branches and every mirror segment) as 10u/2u and the PMOS reference and segments as 24u/2u, four times the area
of the 5u/1u and 12u/1u units with the same W/L. The source and sink currents of a sample then differed by about
1.5 % (one sigma) rather than 3 %, and the worst at ss_hot fell from 46.4 to 38.3 ps. The high end of the window,
-17 ps at tt and -22 ps at ff_cold without mismatch, then set the worst at those corners.

Attempt 10 aimed at the window and at the mismatch together. The follower that holds dum at cp_out has a common-mode
offset of about -45 mV/V (+10 mV at the low end, -10 mV at the high end at tt), because the input device on the
diode side of each five-transistor pair sees its drain voltage move with the common mode. A run with an ideal
follower gave 0.5 to 0.9 ps of offset a mV of dum offset, and -7.4 / +0.4 / +7.6 / +3.7 / -8.1 ps at tt, so the
follower costs 9 ps at the high end. The proportional loop (two transconductors feeding the source reference, dum
on a 1.2 pF capacitor) left dum 7 to 17 mV from cp_out, because the correction current needs an input error, and
failed badly with mismatch. The integrating version held dum within 1 to 3 mV of cp_out on part of the window, but
its two pairs share one output node, whose level (set by the device that draws on the source reference) left either
the NMOS pair without headroom above 0.65 V or the PMOS pair below 0.45 V. A follower at three times the current with
longer loads kept the same tilt. None of the three went into the block file.

Attempt 11 attacked the spread over the corners, which at vmid was 22 ps at ss_hot against -4.4 ps at ff_cold with
attempt 9. Single-point runs at vmid, ss_hot and ff_cold, gave the effect of each change, with attempt 9 in place.

| change in the detector's output stages | ss_hot (ps) | ff_cold (ps) |
|---|---|---|
| none | +22.0 | -4.4 |
| db pull-down 0.5u to 1u | +4.2 | -11.9 |
| db pull-down 2u | -11.0 | -19.5 |
| db pull-down 4u | -32.0 | -30.2 |
| da pull-up 1u to 2u | +48.1 | +9.1 |
| ua pull-down 0.5u to 1u | +46.9 | +6.2 |
| ub pull-down 0.7u to 1.4u | +30.5 | -1.1 |
| dnb pull-up 1u to 2u | +17.5 | -5.6 |
| feedback evaluate stack 2u to 2.4u | +40.9 | +8.5 |
| db 2u and feedback stack 2.5u | +12.0 | -5.5 |
| db 2u and reference stack 2.5u | -36.1 | -33.0 |
| db 4u and feedback stack 2.9u | +13.5 | -5.0 |

The weak db pull-down made the end of the source pulse late by an amount that grew at the slow corner, and at 4u the
spread between the corners nearly vanished. Every other change moved ss_hot by 1.5 to 2.7 times as much as ff_cold,
so a wider feedback stack, the change with the smallest ratio, recentres the offset at the cost of some spread. With
2.9u the five points read -7.7 / -2.9 / +3.1 / +2.0 / -8.8 ps at tt, +4.6 / +7.7 / +13.5 / +9.2 / -6.4 ps at ss_hot
and -13.9 / -9.9 / -5.0 / -5.0 / -12.9 ps at ff_cold without mismatch. The reset pulse grew from 168 to 189 ps at tt,
because qd drives the larger db gate. Attempts 9 and 11 are in the block files, and the sample figures of attempt 11
come from `signoff sim signoff/namlc.toml pump --samples 10` at each corner. The largest sample reads 33.0 ps, at the
high end of the window at ff_cold.

## 9 Open

The follower's common-mode offset still costs up to 9 ps at the high end of the window, the switch pairs 3.8 ps and
the detector about 3 ps of mismatch (one sigma). A balance loop would remove the first and most of the current
mismatch, but needs an output stage that folds both transconductors onto one node with room over the whole window.

## 10 Slow, cold corner

The corner of ss devices, 1.14 V and -40 C (ss_cold) moved every offset late. Ten samples on the pump bench gave 18.0
to 41.7 ps, each worst at vmid, and one sample stopped on the bench's slope check, which the scatter of single-cycle
charges at that corner had fooled (see the note on the pump bench slope). The offset at vmid without mismatch read
+26.1 ps, against +2.8 ps at tt and -4.8 ps at ff_cold. Both switch pairs break before they make once the gates are
judged against the switch thresholds, and at ss_cold the source pair stays off for about 80 ps as it turns on.

The dnb pull-up (xm76) is now 2u, which ends the source pulse earlier at the slow corner and brings ss_cold to
+15.6 ps at vmid (see the note on the static offset at ss_cold for the values tried). Narrowing the ua pull-down
(xm61) had about the same effect on both corners. With that change alone the top of the window at 1.14 V and 125 C set the negative side. Without mismatch, ff_hot read
-22.2 ps at the fourth point and -36.0 ps at the top (0.782 V), and a run with the dummy-node follower replaced by an
ideal unity-gain source (a diagnostic only) moved the top to -24.3 ps. A smaller R2 (more headroom for the PMOS
cascode) moved it by 0.9 ps. The follower's PMOS loads are now six times wider, which brought the top to -29.5 ps (see
the note on the follower offset). The figures below come from the pump bench with both changes (schematic detector
and pump, extracted core).

| Corner | Samples measured | Offsets of the samples | Worst static phase error | Highest reference spur |
|---|---|---|---|---|
| tt | 10 of 10 | -19.0 to +8.4 ps | 19.0 ps | -100.1 dBc |
| ss_hot | 10 of 10 | -20.3 to +17.7 ps | 20.3 ps | -99.2 dBc |
| ff_cold | 10 of 10 | -21.2 to -9.2 ps | 21.2 ps | -99.5 dBc |
| ss_cold | 10 of 10 | +8.4 to +30.8 ps | 30.8 ps | -94.8 dBc |
| ff_hot (crossing, 2 samples) | 2 of 2 | -30.3 to -17.1 ps | 30.3 ps | -99.9 dBc |
| ss_bcs (crossing, 2 samples) | 2 of 2 | -18.0 to +16.4 ps | 18.0 ps | -95.9 dBc |
| ff_wcs (crossing, 2 samples) | 2 of 2 | -20.6 to -13.7 ps | 20.6 ps | -107.4 dBc |

## 11 Filter capacitor and deck shunts

Between the CI runs that read 19.5 to 27.1 ps and those that read 27.9 to 36.9 ps (worst of ten samples), C2 fell
from 3 to 1 pF and the pump deck's shunts went from 1 TOhm to 10 GOhm on every node. Each was reverted on its own in
a copy of the bench (C2 drawn 44.7 um a side again, or rshunt=1e12), with the dummy-node amplifier of the note on the
pump's dummy node in place. The table gives the offsets at the five points of the window without mismatch (pump
bench, schematic pump and detector, extracted core, this branch).

| Run | tt (ps) | ss_cold (ps) |
|---|---|---|
| as drawn (C2 1 pF, 10 GOhm shunts) | -20.2 / -10.5 / -2.3 / -1.5 / -11.0 | +1.4 / +13.7 / +19.4 / +17.0 / +7.3 |
| C2 3 pF | -19.3 / -12.2 / -1.8 / -2.4 / -11.6 | +1.2 / +13.8 / +19.2 / +16.4 / +6.8 |
| 1 TOhm shunts | -20.0 / -11.4 / -2.0 / -1.7 / -11.3 | +1.3 / +13.9 / +19.4 / +16.8 / +7.8 |

Neither change moves a point by more than 1.7 ps, about the scatter of the servo between runs. Without mismatch the
rise of the CI figure therefore comes from neither of them, and the samples were not rerun with each change reverted.
Other changes to the pump bench's circuit fell between the two CI runs (C3 and R3 moved into the core, R1 became
4.64 kOhm, and the core went onto the kit's RF form), and were not separated here.

The dummy-node amplifier itself moved the low end of the window at tt from -15.1 to -20.2 ps and left ss_cold at
vmid within 0.6 ps (+18.8 against +19.4 ps). The follower had held dum 12 mV above cp_out there, which had
offset part of the low end's error.

## 12 Switch size and the end of the source pulse

Without the follower's tilt, the offsets over the window form an arch, 19 ps from the ends to the middle at tt.
The tilt of the switches' thresholds over the window drives it, and smaller switches shrink it. They also need more
gate drive, so the slow corner breaks before it makes for longer and moves late. A stronger dnb pull-up ends the
source pulse earlier at the slow corner, as in section 10. Each attempt below starts from the design of section 11
as drawn, and gives the offsets at the five points without mismatch (pump bench, this branch, schematic pump and
detector, extracted core).

| Attempt | Change | tt (ps) | ss_cold (ps) |
|---|---|---|---|
| 12 | detector's output stages twice as wide | -5.8 / +4.5 / +13.5 / +13.7 / +3.8 | not run |
| 13 | switches NMOS 2u, PMOS 4u (ng=4) | -4.1 / +2.8 / +7.2 / +7.8 / +2.4 | +19.2 / +25.3 / +26.5 / +23.8 / +14.6 |
| 14 | switches NMOS 1u, PMOS 2u (ng=2) | -1.4 / +1.1 / +2.2 / -0.1 / -8.6 | not run |
| 15 | switches NMOS 1u (ng=2), PMOS 4u (ng=4) | +2.9 / +5.5 / +6.3 / +6.9 / +1.5 | +26.5 / +27.0 / +26.1 / +22.9 / +13.9 |
| 16 | attempt 15 with the dnb pull-up (xm76) at 4u | -8.2 / -5.7 / -4.5 / -2.8 / -11.7 | +10.7 / +10.9 / +9.5 / +5.9 / -4.5 |

The detector's wider output stages (attempt 12) moved every point by about +15 ps at tt and left the arch as it was.
Attempt 16 moved tt by about -10 ps and ss_cold by about -16 ps, which brought the two corners within 12 ps of zero.
It also ran at the other two corners, and at ss_hot the top of the window set the figure. Two PMOS switch sizes were
tried there, each with the rest of attempt 16.

| Attempt | Change | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|
| 16 | as above, PMOS switches 4u | +1.1 / -1.4 / -2.8 / -6.4 / -20.0 | -7.6 / -8.9 / -5.4 / -4.0 / -7.2 |
| 17 | attempt 16 with PMOS switches 8u | -0.5 / -2.4 / -2.6 / -6.1 / -21.4 | not run |
| 18 | attempt 16 with PMOS switches 6u | +1.9 / 0.0 / -0.2 / -3.2 / -17.1 | not run |

The PMOS switch size does not set the top of the window at ss_hot, where 1.14 V and 125 C leave the source's
cascode the least headroom. Attempt 16 went into the block files (NMOS switches 1u with two fingers, PMOS switches 4u
with four, dnb pull-up 4u), because it is the only one run at every corner. Without mismatch its worst offsets read
11.7 ps (tt), 20.0 ps (ss_hot), 8.9 ps (ff_cold) and 10.9 ps (ss_cold), against 20.2 ps at tt and 19.4 ps at ss_cold
before. The full bench cost 120, 208, 299 and 632 CPU-s a sample at these corners.

## 13 Mismatch samples of attempt 16

The figures below come from `signoff sim signoff/namlc.toml pump` on this branch (schematic pump and detector,
extracted core), with the samples each corner could be given in the time. ff_cold was not run with samples.

| Corner | Samples measured | Offsets of the samples | Worst static phase error | CPU-s of the run |
|---|---|---|---|---|
| tt | 10 of 10 | -23.2 to +9.7 ps | 23.2 ps | 1315 |
| ss_hot | 2 of 2 | -22.5 to -20.4 ps | 22.5 ps | 370 |
| ss_cold | 2 of 2 | +11.7 to +11.8 ps | 11.8 ps | 874 |

Seven of the ten samples at tt, and both at ss_hot, are worst at the top of the window. In ss_cold sample 2 the R1
probe's operating point failed every stepping and the bench stopped on the first run. The same deck converged by
gmin stepping once the amplifier's output and second-stage input were given a start (dum at vdd/2, x at vdd - 0.5 V),
which the pump deck now sets. The ss_cold row comes from the rerun with that start.

## 14 Open

The worst sample at tt fell from 27.9 to 23.2 ps, and the mid-window corners without mismatch lie within 12 ps, but
the top of the window at 1.14 V and 125 C reads -20 ps without mismatch and about -22 ps with it. That point needs
more headroom for the source's cascode (a smaller R2 gained 0.9 ps before, see section 10) or a source pulse that
ends later only at the top of the window. The smaller NMOS switches match worse than the 4u ones, and their share of
the spread was not measured.

## 15 Withdrawn with the amplifier

The smaller switches also moved the pump's current mismatch at ss_hot past its 5 % (pump_unit, ten samples: 3.8 to
7.0 % on the schematic, 3.9 to 6.7 % drawn, worst at 0.345 V), where NMOS switches of 2u read 3.7 % and 4u 3.1 %
(pump_unit on the schematic, ss_hot). Together with the dummy-node amplifier they were withdrawn: the pump and the
detector are back at NMOS 4u, PMOS 8u and a 2u dnb pull-up, as drawn. The figures of the drawn pump in CI are in the
README.
