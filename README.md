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
and `signoff run signoff/vco_core.toml`) on commit ebfec8d, 2026-12-21, at the corners tt
(1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C) and ff_cold (ff, 1.26 V, −40 °C). The oscillator
core is simulated from its extracted layout (capacitance only) in every bench that holds it,
and the other blocks from their schematics. The last column names the bench and what it
simulates. The model is the behavioural loop fitted to the blocks measured at the corner.
Rows with ten samples give the worst over the mismatch samples. The commits after it changed
the documentation and the bias bench's r1_kohm and icp_r1_v, which no row reads.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band coverage, low end (GHz) | ≤ 7.32 | 7.174 | 7.174 | 7.147 | vco_bands, extracted core |
| Band coverage, high end (GHz) | ≥ 7.68 | 7.939 | 8.005 | 7.830 | vco_bands, extracted core |
| Smallest adjacent band overlap (%) | ≥ 25 | 81.9 | 77.9 | 84.7 | vco_bands, extracted core |
| Core alone: smallest band overlap (%), vco_core configuration | ≥ 25 | 81.8 | 77.5 | 85.2 | vco_bands on the extracted core alone |
| Smallest closed-loop bandwidth, every band (MHz) | ≥ 1.5 | 2.04 | 1.80 | 1.52 | model: loop analysis on blocks measured at the corner |
| Largest closed-loop bandwidth, every band (MHz) | ≤ 4.5 | 3.82 | 3.33 | 3.69 | model: loop analysis on blocks measured at the corner |
| Smallest phase margin, every band (°) | ≥ 50 | 60.0 | 60.1 | 53.3 | model: loop analysis on blocks measured at the corner |
| Random jitter, 10 kHz to 100 MHz, worst band, estimate (ps) | ≤ 1.5 | 0.428 | 0.513 | 0.430 | model: noise budget on the extracted core and schematic blocks |
| Random jitter, stretch goal (ps) | ≤ 1.1 | 0.428 | 0.513 | 0.430 | model: same figure |
| Lock time from reset at 305, 312.5, 320 MHz, worst (µs) | ≤ 15 | 9.80 | 10.20 | 9.67 | model: behavioural loop with the logic's search |
| Static phase error over the window, worst of 10 samples (ps) | ≤ 40 | 14.4 | 25.6 | 16.6 | pump, schematic blocks and extracted core, mismatch |
| Reference spur, worst of 10 samples (dBc) | ≤ −42 | −91.6 | −92.0 | −91.3 | pump, schematic blocks and extracted core, mismatch |
| Supply power at 7.68 GHz with the /4 output (mW) | ≤ 36 | 12.69 | – | – | power: whole deck with the extracted core, logic from OpenSTA |
| Settling run, largest phase error over the last 20 cycles (ps) | ≤ 5 | 0.43 | 0.74 | 1.03 | loop settling run, schematic blocks with the model's oscillator |
| Settling run, phase error at the start (ps) | ≥ 100 | 180.1 | 144.1 | 206.7 | loop settling run |
| Transistor run, count deviation from 24 (cycles) | 0 | 0 | 0 | 0 | loop transistor run, extracted core and schematic blocks |
| Transistor run, correction sign | +1 | +1 | +1 | +1 | loop transistor run, extracted core and schematic blocks |
| Model against transistors, vctrl answer to a 30 ps step (%) | ≤ 20 | 6.4 | 6.6 | 6.3 | loop: model run against transistor run |
| Logic bench, failed checks | 0 | 0 | – | – | logic: RTL in d_cosim around the model fitted at tt |
| Logic bench, checks made | ≥ 20 | 116 | – | – | logic: RTL in d_cosim around the model fitted at tt |
| Logic bench, cal_fail raised where no band reaches | ≥ 1 | 1 | – | – | logic: RTL in d_cosim around the model fitted at tt |
| Outputs unknown after reset | 0 | 0 | – | – | logic: Icarus reset test of the RTL |
| Band reserve after drift, project row (MHz) | ≥ 0 | 66.4 | 57.0 | 70.2 | vco_bands, extracted core |
| vmid step when hold falls, project row (mV) | ≤ 5 | 2.79 | 1.23 | 2.96 | bias, extracted core as load |
| Bank unit Q with its switch on, smallest, project row | ≥ 40 | 96.5 | 64.4 | 126.6 | varactor, extracted core |
| Varactor branch Q on the kit's RF model, smallest, project row (pending) | ≥ 10 | 4.04 | 4.38 | 3.99 | varactor, extracted core |
| Fabric clock, narrowest pulse over half-period, project row | ≥ 0.8 | 0.980 | 0.818 | 0.978 | output, schematic |
| Fabric clock, count deviation at /2, /4, /8, project row | 0 | 0 | 0 | 0 | output, schematic |
| Fabric clock, smallest swing (% of vdd), project row | ≥ 90 | 109.4 | 105.5 | 109.1 | output, schematic |

The clone lay outside the project's shared folder, so signoff's comparison with the locked
limits was not applicable in that run; the limits in signoff/ are the locked ones. The run
ended SIGNOFF OPEN for namlc and SIGNOFF PASS for vco_core. Every row above passed except
the project row varactor_q, and it stands in signoff/pending with the three flow rows, which
are not built yet. The jitter is an estimate from simulated sensitivities and device noise,
because ngspice's devices are silent in transient. The lock rows of the loop bench read the
settling from the detector and pump's static offset at the lock voltage (doc/design_review.rst,
finding 14).

The loop bench's own figures are given below.

| Loop figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band chosen | 4 | 5 | 3 |
| Fitted oscillator gain at lock (MHz/V) | −819 | −810 | −784 |
| Static offset of the detector and pump at the lock voltage (ps) | 2.39 | 9.92 | −6.61 |
| Settling run, mean phase error over the last 20 cycles, from the static offset (ps) | 0.26 | −0.71 | 0.99 |
| Transistor run, phase drift over the four cycles before the step (ps) | 1.41 | 1.91 | 0.93 |
| Transistor run length (ns) | 63.7 | 64.3 | 63.1 |
| CPU time of the loop bench (s) | 1076 | 1014 | 1033 |

The transistor run starts in lock from a preset, runs four baseline cycles, then a 30 ps
reference step and ten reference cycles after it, at 50 steps an oscillator cycle.
model_agreement compares the control voltage's answer to that step in the transistor run and
in the model's own run of the same step, each less its baseline before the step, as a share of
the transistors' largest value. doc/plots/lock_transient.png was drawn by `make lock` at tt.

### Drawn oscillator core

The core is drawn by layout/vco_core.py from the kit's parameterised cells and checked by
`signoff run signoff/vco_core.toml` in the same run: no DRC error in the kit's deck, LVS
matched (42 devices, 10 ports), 8994 µm² (60.4 × 148.8 µm) and 503 fF of wiring
capacitance. The coil stays a pi model outside the drawn cell, now 0.958 nH, which centres
the bands of the extracted core (doc/notes/extracted-band-plan.md). doc/plots/vco_core_layout.png
shows the layout.

The varactor bench gives the varactors' and the bank's figures at 7.5 GHz from Y11, at vmid
and at the window's ends (vmid ∓ 3/16 vdd), on the extracted core. The quasi-static rows use
the kit's default transistor model, which the band benches use. The RF rows use its RF model,
whose channel loss sets the pending row varactor_q.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Varactor Cv at low end, vmid, high end (fF) | 107, 275, 358 | 110, 241, 330 | 108, 306, 380 |
| Varactor Qv, quasi-static model | 7725, 3011, 2310 | 7486, 3428, 2501 | 7680, 2701, 2173 |
| Varactor branch Cv as the tank sees it (fF) | 107, 194, 225 | 111, 185, 223 | 105, 198, 222 |
| Varactor branch Qv, quasi-static model | 24.4, 66.4, 90.5 | 27.5, 61.6, 87.9 | 22.6, 71.0, 92.4 |
| Varactor branch Qv, RF model | 10.45, 4.04, 5.58 | 9.86, 4.38, 4.39 | 10.59, 3.99, 7.14 |
| Bank units 0, 1, 2: Ca with the switch off (fF) | 23.7, 45.9, 90.4 | 25.2, 48.8, 96.2 | 22.2, 42.9, 84.5 |
| Bank units 0, 1, 2: capacitance with the switch on (fF) | 39.3, 77.5, 154.0 | 43.1, 85.1, 169.1 | 35.5, 69.9, 138.8 |
| Bank units 0, 1, 2: Q with the switch on | 97, 98, 96 | 65, 65, 64 | 128, 129, 127 |

### Noise and power

The noise budget of the model bench takes the oscillator's impulse sensitivity from 20 charge
kicks in one transient of the extracted core at the lock band, the device noise from .noise at
eight bias points of each band's cycle, and the pump, filter and reference buffer from .noise
at the locked bias. The reference follows the architecture's table. The budget shapes each by the model's
closed loop at every band and integrates from 10 kHz to 100 MHz. The table gives each source at
the worst band of each corner, and the oscillator's figure of merit over the eight bands, with
the whole oscillator (varactor bias included) and with the tank's own sources.

| Noise figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Worst band, jitter (band, ps) | 1, 0.428 | 2, 0.513 | 0, 0.430 |
| Varactor bias (vbias) (fs) | 342 | 410 | 303 |
| R1 (fs) | 139 | 183 | 71 |
| Core PMOS pair (fs) | 116 | 107 | 257 |
| Pump and detector (fs) | 101 | 135 | 60 |
| R3 (fs) | 98 | 130 | 48 |
| Reference (fs) | 103 | 102 | 99 |
| Core NMOS pair (fs) | 42 | 48 | 60 |
| Coil series resistance (fs) | 31 | 39 | 39 |
| Reference buffer (fs) | 5 | 7 | 2 |
| Figure of merit at 1 MHz, whole / tank (dBc/Hz) | 169.0 to 169.9 / 180.2 to 180.9 | 170.6 to 171.6 / 182.8 to 182.9 | 167.9 to 168.7 / 177.4 to 177.9 |
| Figure of merit at 200 kHz, whole / tank (dBc/Hz) | 160.0 to 160.9 / 175.1 to 176.1 | 159.7 to 160.7 / 179.5 to 179.6 | 160.3 to 161.0 / 171.6 to 172.2 |
| Leeson fit: 1/f² level at 1 MHz (dBc/Hz), flicker corner (kHz) | −109.2, 1179 | −108.9, 399 | −109.2, 2350 |
| Core power (mW) | 2.11 to 2.16 | 1.70 to 1.75 | 2.64 to 2.67 |

The power bench runs the whole transistor deck with the extracted core, locked at a 320 MHz
reference (the oscillator at 7.681 GHz in band 1), the output at divide-by-4 into 100 fF,
averaged over 8 whole reference cycles, and adds the logic's power from OpenSTA on
the Yosys netlist of the RTL made in the same run (typical library, clk_logic at 80 MHz,
clk_window at 40 MHz, 0.1 transitions a logic cycle on the inputs). Its shares at tt:

| Block | Power (mW) |
|---|---:|
| vco_core | 2.115 |
| cml_div2, both stages | 5.276 |
| cml2cmos, both | 1.490 |
| outdrv | 1.003 |
| outmux | 0.583 |
| postdiv | 0.367 |
| bias | 0.319 |
| chargepump | 0.180 |
| pfd | 0.117 |
| tspc_div6 | 0.104 |
| tspc_div2, both | 0.075 |
| vctrl_window | 0.027 |
| refbuf | 0.026 |
| tspc_div4, both | 0.023 |
| loopfilter | 0.000 |
| Analog total | 11.70 |
| Logic (OpenSTA) | 0.99 |
| supply_power_mw | 12.69 |

The logic bench runs the RTL (Verilator through ngspice's d_cosim) around the behavioural loop
fitted at tt, in 20 self-checking cases: cold starts at 305, 312.5 and 320 MHz, reset
released mid-search, band override, trim write, div_sel changes, reference stopped and
restored, a frequency jump out of the band, and references that no band reaches. Yosys maps
the logic to 858 cells of the kit's standard-cell library; the placed and routed flow is
not built yet.

Four faults are planted in copies of the project and caught in the same run: r1_tenfold (R1
ten times too large) by bandwidth_high, search_keep (the search's keep comparison reversed) by
logic_failures, bank_drain_open (a bank switch's drain left unconnected in the layout) by LVS,
and bank_unit_swapped (bank unit 1 entered with unit 2's capacitor in the schematic and the
layout alike) by core_overlap.

### CPU time

`make test` prints the CPU time of every bench, corner, sample and fault. The run above took
142.2 CPU-minutes against a budget of 150, and 23 minutes on 8 cores.

CPU seconds by bench and corner:

| Bench | tt | ss_hot | ff_cold | Sum |
|---|---:|---:|---:|---:|
| bias | 12 | 12 | 12 | 36 |
| logic | 201 | – | – | 201 |
| loop | 1076 | 1014 | 1033 | 3123 |
| model | 318 | 317 | 319 | 955 |
| output | 167 | 158 | 157 | 482 |
| power | 410 | – | – | 410 |
| pump (10 samples a corner) | 443 | 456 | 470 | 1369 |
| varactor | 1 | 1 | 2 | 4 |
| vco_bands | 230 | 229 | 230 | 688 |
| fault r1_tenfold | 285 | 272 | 273 | 830 |
| fault search_keep | 209 | – | – | 209 |
| vco_bands, core alone (vco_core) | 37 | 35 | 40 | 112 |
| vco_core fault bank_drain_open | – | – | – | 0 |
| vco_core fault bank_unit_swapped | 37 | 36 | 38 | 111 |
| All | | | | 8529 |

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
corners and writes doc/blocks.md; `make crossings` runs each block's shortest bench at four
crossings of supply, temperature and passives that CI does not run (benches/crossings.toml and
benches/crossings_blocks.toml, outside signoff/) and writes doc/crossings.md; `make rtl-lint`, `make synth` and `make cosim` build the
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
