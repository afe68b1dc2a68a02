# Varactor branch Q on the kit's RF model

## 1 Design

The varactor is an inversion-mode PMOS at L = 0.18 um, drawn as 240 single fingers of 1 um a side (twelve rows of
20 fingers), in place of 33 fingers of 2 um at L = 0.5 um. At that length the channel's loss at vmid, which held the
old branch near a Q of 4 on the RF model, falls roughly as 1/L^2, and short fingers keep each finger's gate
resistance small. The overlap capacitance, fixed per width, then takes a larger share of the device, whose tuning
ratio drops to about 1.8. The coupling capacitor was therefore raised to four times the varactor's top capacitance,
so that it passes most of the device's swing, and the device was widened until the band width on the extracted core
came back near its old value.

The table lists every size that changed.

| Item | Before | Now |
|---|---|---|
| Varactor xmv, each side | w=66u l=0.5u ng=33 | w=1u l=0.18u ng=1 m=240 |
| Replica xmr | w=1u l=0.5u | w=0.36u l=0.18u (same current per square) |
| Coupling Cc, each side | 19 x 19 um (540 fF) | 56 x 20 um (1.68 pF) |
| Varactor bias xcbias | 30 x 30 um (1.35 pF) | 72 x 50 um (5.4 pF) |
| Bank Cm, units 0, 1, 2 | 7 x 3.6, 7 x 7.2, 14 x 7.2 um | 7 x 4.3, 7 x 8.6, 14 x 8.6 um |
| Coil | 0.958 nH, 3.93 Ohm | 0.812 nH, 3.33 Ohm (Q of 11 kept) |
| Loop filter R1 | l=19.0u, 4.95 kOhm at tt | l=24.5u, 6.36 kOhm at tt |
| Drawn core | 60.4 x 148.8 um | 60.4 x 251.2 um |

The larger branch adds about 150 fF to each side of the tank, so the coil was brought down to re-centre the bands,
and the bank units grew by 1.2 so that the coverage keeps its margin. The oscillator gain fitted at lock fell from
819 to 625 MHz/V at tt (loop bench), and the model bench now reads 413 to 701 MHz/V over every lock span, so R1 rose
by 1.29 to keep the loop bandwidth centred between 1.5 and 4.5 MHz. C1 and C2 are unchanged, and the zero moved from
0.47 to 0.36 MHz. The bias capacitor grew so that only about a third of a tank common-mode step reaches the
varactor bias, as with the old couplers (section 3, attempt 6).

The layout gained a second well tap strip above the varactor rows, because the rows are taller than the 20 um that a
well tie may lie from any PMOS diffusion (LU.a). The fault patches of the core and of the filter's R1 were
regenerated for the new sizes and still apply.

## 2 Results

The figures below come from `signoff sim signoff/namlc.toml BENCH --corner C` on commit 08e5bf9, with the extracted
core (make layout extracted) and every other block on its schematic. core_overlap comes from
`signoff run -j 2 signoff/vco_core.toml` on the same commit.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| varactor_q | ≥ 10 | 18.46 | 17.52 | 20.11 | varactor |
| bank_q_on | ≥ 40 | 80.9 | 54.0 | 106.2 | varactor |
| band_cover_low (GHz) | ≤ 7.32 | 7.178 | 7.159 | 7.173 | vco_bands |
| band_cover_high (GHz) | ≥ 7.68 | 7.913 | 7.967 | 7.833 | vco_bands |
| band_overlap (%) | ≥ 25 | 73.1 | 67.3 | 77.9 | vco_bands |
| band_reserve (MHz) | ≥ 0 | 31.9 | 20.8 | 35.5 | vco_bands |
| core_overlap (%) | ≥ 25 | 72.8 | 66.5 | 78.4 | vco_bands core alone |
| vmid_hold_step (mV) | ≤ 5 | 2.59 | 1.01 | 2.88 | bias |
| bandwidth_low (MHz) | ≥ 1.5 | 2.34 | 1.91 | 2.32 | model |
| bandwidth_high (MHz) | ≤ 4.5 | 3.70 | 3.23 | 3.60 | model |
| phase_margin (deg) | ≥ 50 | 57.6 | 57.3 | 59.1 | model |
| lock_time (us) | ≤ 15 | 9.96 | 10.79 | 10.24 | model |
| jitter, jitter_stretch (ps) | ≤ 1.5, ≤ 1.1 | 0.338 | 0.395 | 0.337 | model |
| static_phase_error (ps) | ≤ 40 | 14.3 | 25.6 | 16.6 | pump, 10 samples |
| ref_spur (dBc) | ≤ −42 | −95.6 | −95.1 | −94.1 | pump, 10 samples |
| lock_tt, lock_corners (ps) | ≤ 5 | 0.565 | 2.33 | 1.71 | loop |
| lock_sign | ≥ 1 | 1 | 1 | 1 | loop |
| lock_start_error (ps) | ≥ 100 | 181.1 | 142.0 | 209.8 | loop |
| model_agreement (%) | ≤ 20 | 2.80 | 1.42 | 9.52 | loop |
| Supply power (mW) | ≤ 36 | 12.61 | – | – | power, tt only |

The loop at tt was first run alone on 2d6a39a, which differs from 08e5bf9 only in a fault patch. The pump figures at
ss_hot and ff_cold, the loop at ss_hot and ff_cold and the power come from the clean run that
`signoff run -j 2 signoff/namlc.toml --only faults` makes before its faults, on 7c8bbf7, whose circuits equal those
of 08e5bf9. That run repeated the model, vco_bands and pump figures above exactly, and then stopped at its 60 minute
limit on two cores (section 5). The loop bench at ff_cold finished after that stop, so its figures are read from the
bench's own output and were not judged by signoff. The vco_core configuration ended SIGNOFF PASS on 08e5bf9 (DRC,
LVS, core_overlap, and both faults caught). The varactor figures are on the RF model, the oscillator figures on the
kit's quasi-static model (section 4).

The band plan of the extracted core is given below (vco_bands, 08e5bf9).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Narrowest band (MHz) | 237.1 | 228.2 | 242.5 |
| Largest step (MHz) | 73.9 | 86.9 | 61.5 |
| Drift of band 4 (MHz) | 0.6 | 2.4 | 4.2 |
| Gain over bands (MHz/V) | 526 to 611 | 534 to 628 | 512 to 582 |

## 3 Attempts

Every attempt belongs to the first candidate, the shorter inversion-mode PMOS, which met every row in the end. The
NMOS with its gate on vctrl and the grounded-bulk NMOS were not tried. Unless stated, a figure comes from the
extracted core.

1. L = 0.18 um, 200 single fingers of 1 um a side (ten rows of 20), Cc 46.5 x 20 um (1.4 pF), replica w=0.36u
   l=0.18u, coil kept at 0.958 nH (sizes uncommitted on 40ea4b1). On the schematic at tt the varactor bench gave a
   branch Q of 15.95, and vco_bands gave a coverage of 6.945 to 7.783 GHz, an overlap of 75.8 %, a reserve of
   48.8 MHz and a narrowest band of 279 MHz. Drawn, it failed DRC on LU.a and passed once the second well tap was
   added. Extracted, the branch Q was 18.04, 17.13 and 19.62 (varactor at tt, ss_hot, ff_cold), but vco_bands at tt
   gave a coverage of only 6.919 to 7.510 GHz, a narrowest band of 201 MHz and a reserve of 15.5 MHz. The drawn gate
   net carries 56 fF to vctrl, and the extracted fingers swing less than the schematic's, so the branch's tuning fell
   from 129 fF to 96 fF. Dropped for a larger device.
2. 240 fingers (twelve rows of 20) and Cc 56 x 20 um (1.68 pF), commit ef42399. The branch read 256 to 372 fF with a
   Q of 18.46 at tt. The core-alone band bench (`signoff sim signoff/vco_core.toml vco_bands`, tt) gave 6.858 to
   7.475 GHz and a narrowest band of 235 MHz. Kept, with the bands to be re-centred.
3. Coil 0.863 nH and 3.54 Ohm, commit 0fd0523. The core-alone bench at tt gave 7.231 to 7.883 GHz. vco_bands gave
   7.114 to 7.740, 7.114 to 7.796 and 7.093 to 7.657 GHz, overlaps of 79.4, 74.9 and 83.0 % and reserves of 40.7,
   29.7 and 42.6 MHz (tt, ss_hot, ff_cold). It reads about 130 MHz below the core-alone bench, because the CML
   divider loads the tank. band_cover_high missed at ff_cold, so it was dropped.
4. Bank Cm 1.2 times larger and coil 0.812 nH, 3.33 Ohm, commit 981a105. The steps grew from about 57 to 74 MHz at
   tt. vco_bands gave 7.183 to 7.918, 7.164 to 7.970 and 7.180 to 7.841 GHz, overlaps of 73.0, 67.1 and 77.9 % and
   reserves of 31.7, 20.0 and 35.4 MHz, and the varactor bench gave the Q of section 2. The model bench at tt with R1
   unchanged gave a bandwidth of 1.86 to 2.92 MHz and a phase margin of 58.7 deg. The gain at lock had fallen to 437
   to 695 MHz/V, and the corner ratios of the old design put the low end near 1.4 MHz at ff_cold, so R1 was raised.
5. R1 l=24.5u (6.36 kOhm at tt), commit 8fbbbe6. A hand loop analysis with the gains of attempt 4 put the band at
   2.35 to 3.72 MHz with at least 57.7 deg. On this commit bias gave vmid_hold_step of 2.59, 1.01 and 2.88 mV, model
   gave 2.34 to 3.70, 1.91 to 3.23 and 2.32 to 3.60 MHz with at least 57.8, 57.5 and 59.3 deg and lock times of 9.96,
   10.79 and 10.24 us, vco_core ended SIGNOFF PASS (core_overlap 72.7, 66.4 and 78.3 %), and pump at tt gave a
   static phase error of 14.3 ps and a spur of −95.5 dBc. The loop bench at tt met lock_tt (0.42 ps) and
   lock_start_error (181.3 ps) but missed lock_sign (−1) and model_agreement (207.7 %). Its transistor run started
   14.6 MHz off lock, because the bench's start assumes that a third of a tank common-mode step reaches the varactor
   bias, and the larger couplers passed about 0.55. Dropped.
6. xcbias 72 x 50 um (5.4 pF), commit 2d6a39a, which restores a share of about a third. The loop bench at tt met
   every row (section 2), with a pre-step drift of 1.30 ps and a bias shift of 34.0, 5.9 and 2.7 mV over the probe,
   fit and lock runs. Every other bench was run again on 08e5bf9 and gave section 2. Kept.

## 4 Quasi-static and RF capacitance

Every oscillator bench runs the varactor on the kit's quasi-static model, and only the varactor bench reads the RF
model. The old device read nearly the same capacitance on both, within 21 fF a branch. The short-channel device
does not. On the extracted core at tt the branch reads 256, 335 and 372 fF quasi-static against 333, 449 and 504 fF
on the RF model (window low, vmid and high), so the RF model adds 77 to 132 fF a side and about half as much again
of tuning. If the RF model holds, a hand estimate on the tank's 1.1 pF a side puts the bands some 250 to 450 MHz
lower than vco_bands reads, which is more than the coverage margin of 142 MHz. The band plan is therefore only as
good as the quasi-static model at this length, and a band bench on the RF model is needed before the coil is fixed.

## 5 Not run

- The faults of the namlc configuration were not judged. `signoff run -j 2 signoff/namlc.toml --only faults` ran
  out of its 60 minutes in the clean run. The patched runs themselves failed their rows as intended (bandwidth_high
  at 6.19 MHz at ff_cold for r1_tenfold, and logic_failures for search_keep).
- The output and logic benches.
- The NMOS candidates of the redesign study, since the PMOS met every row.

## 6 Band plan on the RF model

The core-alone band bench was run at tt on the same extracted layout twice, once as committed and once with
rfmode=1 on both varactor instances of circuits/vco_core.sp, which the extraction carries onto every drawn finger
(`signoff sim signoff/vco_core.toml vco_bands --corner tt`, 49 CPU-s). The transient ran on the RF form without
trouble.

| Form | Coverage (GHz) | Narrowest band (MHz) | Gain (MHz/V) | core_overlap (%) |
|---|---|---|---|---|
| quasi-static (committed) | 7.291 to 8.058 | 245 | 544 to 633 | 72.8 |
| RF, rfmode=1 | 6.946 to 7.761 | 344 | 764 to 881 | 83.1 |

The RF form puts the bands 300 to 345 MHz lower with a gain 40 % higher, in line with the estimate of section 4. The
full band bench runs about 130 MHz below the core alone, so on the RF form it would miss 7.68 GHz at the high end.
The coil and R1 stay centred on the quasi-static model, and the item stands in signoff/pending as band_cover_margin.
