# Band reserve of the oscillator

## 1 Design

The band reserve is the part of a band's width W over the control window that is left after half the larger step Δ
to a neighbouring band, the 55 MHz count error of the search and the drift of band 4 at vmid from -40 to 125 C. W is
now taken between the window comparator's trip points (section 5); sections 2 to 4 used vmid ± 0.225 V. The row needs reserve_mhz of 0 or more at every corner. The oscillator now takes its tail reference
from a current that holds nearly flat over temperature, and the bank unit is smaller than before while the varactor
is larger, so that W exceeds Δ by at least 230 MHz at every corner.

| Item | Before | Now |
|---|---|---|
| ib_vco | two beta-multiplier units (20 uA) | 1.7 pump-reference units (17 uA) plus 0.3 beta-multiplier units (3 uA) |
| Varactor, each side | 60 um / 0.5 um, 30 fingers | 66 um / 0.5 um, 33 fingers |
| Varactor coupling Cc, each side | 18 x 18 um (490 fF) | 19 x 19 um (540 fF) |
| Bank Cm (units 0, 1, 2) | 7 x 4.8, 7 x 9.6, 14 x 9.6 um | 7 x 3.6, 7 x 7.2, 14 x 7.2 um |
| Bank switches | unchanged | unchanged |

The pump reference is vdd/2 over 60 kOhm of rppd, so ib_vco now follows the supply (about 18 uA at ss_hot and 23 uA
at ff_cold) and no longer the beta multiplier's rise with temperature. ib_cp and every other bias output keep their
own devices and values.

## 2 Results

Every figure below comes from the vco_bands bench on the schematic (coil pi model, both CML stages as load), run at
tt, ss_hot and ff_cold. The final state is attempt 2.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reserve_mhz | 64.5 | 68.3 | 70.3 |
| W, narrowest band (MHz) | 337.7 | 344.8 | 315.9 |
| Δ, largest step (MHz) | 95.4 | 114.6 | 77.4 |
| drift of band 4 (MHz) | 10.5 | 4.0 | 0.1 |
| cover (GHz) | 7.075 to 8.054 | 7.106 to 8.210 | 7.021 to 7.862 |
| overlap_min_pct | 77.9 | 74.8 | 80.3 |
| gain over bands (MHz/V) | 751 to 924 | 766 to 975 | 702 to 837 |
| gain_spread | 1.23 | 1.27 | 1.19 |
| core current, band 4 (mA) | 1.91 | 1.60 | 2.22 |

The coverage leaves at least 214 MHz below 7.32 GHz and 182 MHz above 7.68 GHz at every corner. The top of band 0 at
ss_hot rose from 8.19 GHz in attempt 1 to 8.21 GHz, inside the 8.4 GHz that the dividers must handle.

The bench takes its drift from band 4 only. The same decks, run by hand on bands 0 and 7 at vmid, moved by 15.8 and
8.2 MHz at tt, 6.6 and 1.6 MHz at ss_hot and 3.4 and 2.1 MHz at ff_cold.

## 3 Attempts

### 3.1 Attempt 1, flat tail reference

The band-4 drift alone was tried first, in hand-run copies of the bench's deck, for three ways of making ib_vco.
With ib_vco copied 2:1 from the pump reference the drift was 37, 18 and 33 MHz (tt, ss_hot, ff_cold), with the
frequency higher when hot. An ideal 20 uA had given 25 MHz the same way at tt, and rppd's rise of about 3 % over the
range lowers the current a little more when hot. With a quarter of the current from the beta multiplier the drift
turned over to 11, 12 and 27 MHz, lower when hot. A share of 15 % gave 8, 0 and 3 MHz, and that mix went into
bias.sp with the core unchanged. The bench then gave the figures below, next to its reserve before the change.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reserve_mhz (before) | -102.8 | -81 | -129 |
| reserve_mhz | 23.9 | 26.5 | 28.7 |
| W, narrowest band (MHz) | 279.4 | 283.1 | 263.8 |
| Δ, largest step (MHz) | 141.1 | 168.1 | 115.1 |
| drift of band 4 (MHz) | 8.1 | 0.0 | 3.3 |
| cover (GHz) | 6.858 to 8.039 | 6.855 to 8.192 | 6.838 to 7.850 |
| overlap_min_pct | 63.1 | 58.1 | 66.8 |
| gain_spread | 1.35 | 1.40 | 1.29 |

The row was met at every corner, with 24 MHz at worst. Band 7, the lowest, set the minimum at every corner, since
both W and Δ scale roughly with the cube of the frequency. The cover still reached about 460 MHz below 7.32 GHz,
which was more than any corner needs.

### 3.2 Attempt 2, smaller bank unit and larger varactor

Each Cm was cut to 0.75 of its area, which brings the unit's switched capacitance to about two thirds and its off
capacitance down by an estimated 2 fF a side for each unit step. The varactor and its coupling capacitor were
enlarged by 10 %, which adds about the capacitance that the bank gave up, so band 0 stayed where it was and bands 4
to 7 moved up by 150 to 250 MHz. The figures are those of section 2. The reserve rose by about 40 MHz at every
corner and the gain spread over bands fell, while the gain itself rose by 10 to 20 %.

No third attempt was needed.

## 4 Side effects

The extra gate on the pump reference's output node (gcp) slows that loop slightly. After a 20 mV supply step, ib_cp
settled to 2 % in 90, 113 and 74 ns (tt, ss_hot, ff_cold) against 43, 76 and 59 ns before, with no larger overshoot.
Its DC value did not change. Because ib_vco now follows vdd, it moves by about 1.6 % for a 20 mV supply step, which
at 230 MHz per mA of core current is an estimated 7 MHz. The model, pump and loop benches were not rerun with the
higher oscillator gain.

## 5 Window between the trip points

The window comparator trips at the bias divider's taps, vmid ± 3/16 of vdd, which is ± 0.214 V at 1.14 V and
± 0.236 V at 1.26 V, while the bench had assumed ± 0.225 V about vdd/2. vmid itself sat 32 to 47 mV below vdd/2 with
hold low (see the note on vmid and the varactor replica). The bench now finds both trip points from a DC sweep of the bias,
core, filter and window comparator with hold low, runs each band at the locked vmid and at both trip points through
the filter's R3 and C3, and takes W between the trip points. Its drift runs hold the varactor bias at its operating
point (see the note on the settling of the open-loop runs). No circuit of the core was changed. The vco_bands bench on
the schematic gives the figures below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vmid, locked (V) | 0.5979 | 0.5683 | 0.6275 |
| Trip points (V) | 0.3728, 0.8232 | 0.3553, 0.7823 | 0.3913, 0.8647 |
| reserve_mhz | 66.1 | 55.9 | 69.4 |
| W, narrowest band (MHz) | 338.2 | 331.4 | 329.0 |
| Δ, largest step (MHz) | 95.2 | 114.5 | 77.3 |
| drift of band 4 (MHz) | 9.0 | 9.6 | 7.5 |
| cover (GHz) | 7.084 to 8.064 | 7.124 to 8.214 | 7.016 to 7.870 |
| overlap_min_pct | 77.8 | 73.4 | 81.1 |
| gain over bands (MHz/V) | 751 to 923 | 776 to 984 | 695 to 825 |
| cpu_s | 159.6 | 151.3 | 193.7 |
