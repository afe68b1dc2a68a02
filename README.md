# namlc

namlc is a 7.5 GHz integer-N LC charge-pump PLL on IHP SG13G2 at 1.2 V, a hard IP that clocks
the packet fabric of a switch die. It multiplies a 305 to 320 MHz reference by 24 into an LC
oscillator at 7.32 to 7.68 GHz and gives the fabric clock at the oscillator divided by 2, 4 or 8.
The oscillator is a complementary cross-coupled core whose band is set by a three-bit
switched-capacitor bank and whose control voltage tunes AC-coupled inversion-mode PMOS
varactors. A synthesised sequencer finds the band by a binary search of counts, detects lock
and loss of lock, watches the reference and holds the registers. Every analog block is a
hand-written SPICE subcircuit on the kit's devices.

## 1 Block diagram

The signal paths are shown below. Blocks in capitals are transistor circuits in circuits/; the
logic is SystemVerilog in rtl/.

```
 reference   ref_in ─► REFBUF ─► PFD ─► CHARGEPUMP ─► LOOPFILTER ─► vctrl ─► VCO_CORE ═ COIL
 feedback    VCO_CORE ─► CML_DIV2 (/2) ─► CML_DIV2 (/4) ─► CML2CMOS ─► TSPC_DIV6 ─► PFD
 output      /2 and /4 taps ─► OUTMUX ─► CML2CMOS ─► POSTDIV (+ TSPC_DIV2 for /8) ─► OUTDRV ─► clk_out
 logic clock REFBUF ─► TSPC_DIV4 ─► clk_logic (reference/4)
 window      TSPC_DIV6 ─► TSPC_DIV4 ─► TSPC_DIV2 ─► clk_window (fvco/192)
 window cmp  vctrl ─► VCTRL_WINDOW ─► out_of_window ─► two-flop synchroniser ─► logic
 logic       pll_ctrl: sequencer (settle, band search, acquire, lock, lost), window counter,
             reference watchdog, registers 0 to 3, serial register port
             ─► band[2:0], trim[2:0], hold, cp_en, div_sel[1:0], out_en, lock
 bias        BIAS (beta multiplier with start-up, pump reference vdd/2 over rppd, vmid) ─► every block
```

## 2 Results

Every figure below comes from one run of `make test` (its `signoff run signoff/namlc.toml`
and `signoff run signoff/vco_core.toml`) on commit c7cd3e0, 2026-12-21, on the schematic netlists
(no block is drawn yet), at the corners tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C) and
ff_cold (ff, 1.26 V, −40 °C). The last column names the bench and what it simulates: the
schematic (transistors), the model (the behavioural loop fitted to the schematic blocks at the
corner), or both. Rows with ten samples give the worst over the mismatch samples.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band coverage, low end (GHz) | ≤ 7.32 | 7.084 | 7.124 | 7.016 | vco_bands, schematic |
| Band coverage, high end (GHz) | ≥ 7.68 | 8.064 | 8.214 | 7.870 | vco_bands, schematic |
| Smallest adjacent band overlap (%) | ≥ 25 | 77.8 | 73.4 | 81.1 | vco_bands, schematic |
| Core alone: smallest band overlap (%), vco_core configuration, pending until drawn | ≥ 25 | 77.7 | 72.8 | 81.8 | vco_bands on the core alone, schematic |
| Band reserve after drift, project row (MHz) | ≥ 0 | 66.1 | 55.9 | 69.4 | vco_bands, schematic |
| vmid step when hold falls, project row (mV) | ≤ 5 | 2.78 | 1.22 | 2.96 | bias, schematic |
| Smallest closed-loop bandwidth, every band (MHz) | ≥ 1.5 | 2.28 | 1.99 | 1.60 | model: loop analysis on blocks measured at the corner |
| Largest closed-loop bandwidth, every band (MHz) | ≤ 4.5 | 4.27 | 3.71 | 4.15 | model: loop analysis on blocks measured at the corner |
| Smallest phase margin, every band (°) | ≥ 50 | 59.2 | 59.1 | 54.2 | model: loop analysis on blocks measured at the corner |
| Lock time from reset at 305, 312.5, 320 MHz, worst (µs) | ≤ 15 | 10.08 | 10.44 | 9.70 | model: behavioural loop with the logic's search |
| Static phase error over the window, worst of 10 samples (ps) | ≤ 40 | 31.7 | 31.3 | 33.0 | pump, schematic with mismatch |
| Reference spur, worst of 10 samples (dBc) | ≤ −42 | −89.4 | −88.7 | −89.9 | pump, schematic with mismatch |
| Settling run, largest phase error over the last 20 cycles (ps) | ≤ 5 | 0.66 | 0.21 | 1.40 | loop settling run, schematic with the model's oscillator |
| Settling run, phase error at the start (ps) | ≥ 100 | 180.5 | 142.7 | 209.1 | loop settling run, schematic with the model's oscillator |
| Transistor run, count deviation from 24 (cycles) | 0 | 0 | 0 | 0 | loop transistor run, schematic |
| Transistor run, correction sign | +1 | +1 | +1 | +1 | loop transistor run, schematic |
| Model against transistors, vctrl answer to a 30 ps step (%) | ≤ 20 | 1.3 | 8.7 | 6.5 | loop: model run against transistor run |
| Logic bench, failed checks | 0 | 0 | – | – | logic: RTL in d_cosim around the model fitted at tt |
| Logic bench, checks made | ≥ 20 | 116 | – | – | logic: RTL in d_cosim around the model fitted at tt |
| Logic bench, cal_fail raised where no band reaches | ≥ 1 | 1 | – | – | logic: RTL in d_cosim around the model fitted at tt |
| Outputs unknown after reset | 0 | 0 | – | – | logic: Icarus reset test of the RTL |
| Fabric clock, narrowest pulse over half-period, project row | ≥ 0.8 | 0.980 | 0.818 | 0.978 | output, schematic |
| Fabric clock, count deviation at /2, /4, /8, project row | 0 | 0 | 0 | 0 | output, schematic |
| Fabric clock, smallest swing (% of vdd), project row | ≥ 90 | 109.4 | 105.5 | 109.1 | output, schematic |

The clone lay outside the project's shared folder, so signoff's comparison with the locked
limits was not applicable in that run; the limits in signoff/ are the locked ones. The run
ended SIGNOFF OPEN for both configurations: every row above passed, and the rows
jitter, power and the three flow rows, the core row on an extracted core and the parts still
to come stand in signoff/pending, which CI prints. The lock rows of the loop bench read the
settling from the detector and pump's static offset at the lock voltage (doc/design_review.rst,
finding 14).

| Loop figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band chosen, lock voltage (V) | 4, 0.592 | 5, 0.537 | 3, 0.567 |
| Fitted oscillator gain at lock (MHz/V) | −913 | −916 | −871 |
| Static offset of the detector and pump at the lock voltage (ps) | 1.99 | 11.27 | −9.08 |
| Settling run, mean phase error over the last 20 cycles, from the static offset (ps) | 0.22 | 0.16 | 1.02 |
| Transistor run, phase drift over the four cycles before the step (ps) | 1.55 | 1.96 | 0.89 |
| vctrl answer to the step, largest, transistors and model (mV) | 2.72, 2.70 | 2.39, 2.18 | 3.05, 2.93 |
| Transistor run length (ns) | 63.7 | 64.3 | 63.1 |
| CPU time of the loop bench (s) | 953 | 944 | 919 |

The transistor run is about 64 ns long: it starts in lock from a preset, runs four baseline
cycles, then a 30 ps reference step and ten reference cycles after it, at 50 steps an
oscillator cycle. model_agreement compares the control voltage's answer to that step in the
transistor run and in the model's own run of the same step, each less its baseline before
the step, as a share of the transistors' largest value. The phase errors of both runs are
printed beside it and not compared, because the step dominates them.

doc/plots/lock_transient.png was drawn by `make lock` on the same circuits at tt: the
settling run (schematic with the model's oscillator) with the 5 ps band about the static
offset, and the two answers to the step (transistor run, schematic; model run).

The logic bench runs the RTL (Verilator through ngspice's d_cosim) around the behavioural loop
fitted at tt, in 20 self-checking cases: cold starts at 305, 312.5 and 320 MHz, reset
released mid-search, band override, trim write, div_sel changes, reference stopped and
restored, a frequency jump out of the band, and references that no band reaches. Yosys maps
the logic to 858 cells of the kit's standard-cell library; the placed and routed flow is
not built yet.

### CPU time

`make test` prints the CPU time of every bench, corner, sample and fault. The run above took
105.2 CPU-minutes against a budget of 130, and 21 minutes on 8 cores.

CPU seconds by bench and corner:

| Bench | tt | ss_hot | ff_cold | Sum |
|---|---:|---:|---:|---:|
| vco_bands | 193 | 192 | 189 | 574 |
| bias | 11 | 13 | 12 | 36 |
| model | 166 | 164 | 165 | 495 |
| loop | 953 | 944 | 919 | 2816 |
| pump (10 samples a corner) | 327 | 238 | 298 | 863 |
| output | 155 | 162 | 154 | 471 |
| logic | 206 | – | – | 206 |
| model, fault r1_tenfold | 178 | 186 | 180 | 544 |
| logic, fault search_keep | 218 | – | – | 218 |
| vco_bands, core alone (vco_core) | 30 | 31 | 27 | 88 |
| All | | | | 6311 |

## 3 Use

The project needs the sign-off command `signoff`, installed on the design machines, together
with ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenSTA, KLayout, Magic and the
IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every miss is listed in signoff/pending, which CI prints.

The main job runs the closed loop at the typical corner (the loop bench at tt), prints its
figures and writes doc/plots/lock_transient.png:

    make lock

The plot shows the settling run's phase error with the 5 ps band about the static offset, and
the transistor run's and the model's answers of the control voltage to the 30 ps step. make
draws it from whatever the run left and then returns the run's own status.

The noise budget runs inside the model bench at every corner. Its run at the typical corner
also writes doc/plots/phase_noise.png, the phase noise of the worst band by source, closed loop
and free-running:

    make noise

The jitter and the oscillator figures are estimates from simulated sensitivities (charge kicks
on the core) and device noise (.noise at bias points of the cycle and at the locked bias),
because ngspice's devices are silent in transient.

The tests that CI runs (lint and synthesis of the logic, pytest, then `signoff run` on each
configuration in signoff/, the CPU table and the pending list):

    make test

The oscillator core is drawn by layout/vco_core.py from the kit's parameterised cells. `make
layout` writes build/layout/vco_core.gds, `make extracted` has signoff extract it (Magic,
capacitance only) and merges its equal transistor fingers into one instance each, which both
configurations simulate, and `make layout-plot` draws doc/plots/vco_core_layout.png. The GDS
and the netlists stay in build/.

Other targets: `make blocks` runs every block bench of benches/blocks.toml at the three
corners and writes doc/blocks.md; `make rtl-lint`, `make synth` and `make cosim` build the
logic's lint, netlist and d_cosim library on their own.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, pll_core.sp with instances only |
| layout/ | drawing script of the oscillator core |
| rtl/ | control logic, one SystemVerilog module a file (top pll_ctrl) |
| flow/ | Yosys synthesis script |
| models/ | behavioural oscillators (Verilog-A, compiled by OpenVAF) and the d_cosim wrapper of the logic |
| benches/ | command benches of signoff and the block benches |
| namlc/ | measurement, fitting, loop analysis, behavioural loop and CPU table |
| tests/ | pytest suite, its own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | design review, design notes, block bench record, plots |
