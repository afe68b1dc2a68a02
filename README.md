# namlc

namlc is a 7.5 GHz integer-N LC charge-pump PLL on IHP SG13G2 at 1.2 V, a hard IP that clocks
the packet fabric of a switch die. It multiplies a 305 to 320 MHz reference by 24 into an LC
oscillator at 7.32 to 7.68 GHz and gives the fabric clock at the oscillator divided by 2, 4 or 8.
The oscillator is a complementary cross-coupled core whose band is set by a three-bit
switched-capacitor bank and whose control voltage tunes AC-coupled inversion-mode PMOS
varactors. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

## 1 Block diagram

The signal paths are shown below. Blocks in capitals are transistor circuits in circuits/.

```
 reference   ref_in ─► REFBUF ─► PFD ─► CHARGEPUMP ─► LOOPFILTER ─► vctrl ─► VCO_CORE ═ COIL
 feedback    VCO_CORE ─► CML_DIV2 (/2) ─► CML_DIV2 (/4) ─► CML2CMOS ─► TSPC_DIV6 ─► PFD
 output      /2 and /4 taps ─► OUTMUX ─► CML2CMOS ─► POSTDIV (+ TSPC_DIV2 for /8) ─► OUTDRV ─► clk_out
 logic clock REFBUF ─► TSPC_DIV4 ─► clk_logic
 window      TSPC_DIV6 ─► TSPC_DIV4 ─► TSPC_DIV2 ─► clk_window
 control     band[2:0], trim[2:0], hold, cp_en, div_sel[1:0], out_en (from the logic, not built yet)
             VCTRL_WINDOW ─► out_of_window
 bias        BIAS (beta multiplier with start-up, pump reference vdd/2 over rppd, vmid) ─► every block
```

## 2 Results

Every figure below comes from one run of `make test` (its `signoff run signoff/namlc.toml`)
on commit 44bfe41, 2026-12-20, on the schematic netlists (no block is drawn yet), at the corners tt (1.2 V, 27 °C),
ss_hot (ss, 1.14 V, 125 °C) and ff_cold (ff, 1.26 V, −40 °C). The loop rows come from the
loop bench in its two-run form: a settling run with the behavioural oscillator and dividers
fitted at the corner around the transistor reference buffer, detector, pump, filter and bias,
and a transistor run of the whole deck started in lock.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band coverage, low end (GHz) | ≤ 7.32 | 7.075 | 7.106 | 7.021 | vco_bands, schematic |
| Band coverage, high end (GHz) | ≥ 7.68 | 8.054 | 8.210 | 7.862 | vco_bands, schematic |
| Smallest adjacent band overlap (%) | ≥ 25 | 77.9 | 74.8 | 80.3 | vco_bands, schematic |
| Band reserve after drift, project row (MHz) | ≥ 0 | 64.5 | 68.3 | 70.3 | vco_bands, schematic |
| Settling run, largest phase error over the last 20 cycles (ps) | ≤ 5 | 0.64 | 1.30 | 0.63 | loop settling run, schematic with the model's oscillator |
| Settling run, phase error at the start (ps) | ≥ 100 | 175.5 | 129.8 | 205.9 | loop settling run, schematic with the model's oscillator |
| Transistor run, count deviation from 24 (cycles) | 0 | 0 | 0 | 0 | loop transistor run, schematic |
| Transistor run, correction sign | +1 | +1 | +1 | +1 | loop transistor run, schematic |
| Fabric clock, narrowest pulse over half-period, project row | ≥ 0.8 | 0.980 | 0.818 | 0.978 | output, schematic |
| Fabric clock, count deviation at /2, /4, /8, project row | 0 | 0 | 0 | 0 | output, schematic |
| Fabric clock, smallest swing (% of vdd), project row | ≥ 90 | 109.4 | 105.5 | 109.1 | output, schematic |

The settling figures are read from the detector and pump's static offset, which the loop
bench measures open loop at the locked control voltage (doc/design_review.rst, finding 14).
The offset itself and the loop's own mean phase error from zero are given below.

| Loop figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Static offset of the detector and pump at the lock voltage (ps) | 7.24 | 24.30 | −5.44 |
| Mean phase error over the last 20 cycles, from zero (ps) | 6.87 | 23.12 | −5.13 |
| Band chosen, lock voltage (V) | 4, 0.616 | 5, 0.540 | 2, 0.664 |
| Fitted oscillator gain (MHz/V) | −982 | −927 | −948 |
| CPU time of the loop bench (s) | 3206 | 3252 | 3380 |

The transistor run is 88 ns long, eleven reference cycles after a 30 ps reference step at
50 ns, and not the 0.4 µs of the plan, because the whole deck costs about 10 CPU-seconds a
nanosecond at 50 steps an oscillator cycle. It shows 24 oscillator cycles in each of the ten
reference cycles after the step and a control voltage that moves to slow the oscillator.
The model's own run of the same step, which gives the agreement row, is not built yet.

The rows of bandwidth, phase margin, jitter, lock time, reference spur, static phase error,
power, model agreement, logic and flow are not built yet. They stand in signoff/pending with
the parts and faults still to come, and the last run ends SIGNOFF OPEN.

The bias block bench (benches/blocks.toml, schematic, recorded in doc/blocks.md) gives an
Icp·R1 product of 0.360, 0.342 and 0.379 V at tt, ss_hot and ff_cold, so the loop gain moves
only with the supply. doc/plots/lock_transient.png shows the settling run at tt, with the
5 ps band about the static offset.

## 3 Use

The project needs the sign-off command `signoff`, installed on the design machines, together
with ngspice 45, OpenVAF and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in
signoff/pending, which CI prints.

The main job runs the closed loop at the typical corner, prints its figures and writes
doc/plots/lock_transient.png:

    make lock

Its run reports the agreement row as not measured until the model's own step run exists,
and make goes on to the plot regardless; the plot fails when the run left no data.

The tests that CI runs (pytest, then `signoff run` on each configuration in signoff/, then the
pending list):

    make test

`make blocks` runs every block bench of benches/blocks.toml at the three corners and writes
doc/blocks.md.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, pll_core.sp with instances only |
| models/ | behavioural oscillator (Verilog-A, compiled by OpenVAF) |
| benches/ | command benches of signoff and the block benches |
| namlc/ | measurement and loop-analysis code |
| tests/ | pytest suite, with its own inputs in tests/cases/ |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes, plots |
