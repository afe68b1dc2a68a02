# namlc

namlc is a 7.5 GHz integer-N LC charge-pump PLL on IHP SG13G2 at 1.2 V, a hard IP that clocks
the packet fabric of a switch die. It multiplies a 305 to 320 MHz reference by 24 into an LC
oscillator at 7.32 to 7.68 GHz and gives the fabric clock at the oscillator divided by 2, 4 or 8.
The oscillator is a complementary cross-coupled core whose band is set by a three-bit
switched-capacitor bank and whose control voltage tunes AC-coupled inversion-mode PMOS
varactors. A synthesised sequencer finds the band by a binary search of counts, detects lock
and loss of lock, watches the reference and holds the registers. Every analog block is a
hand-written SPICE subcircuit on the kit's devices.

The datasheet for integrators is doc/datasheet.rst. It gives the ports, the registers, the
operating sequence and every specification row with its source (model, schematic or extracted
layout), and its tables are generated from a signoff run by `make datasheet`.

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
 bias        BIAS (beta multiplier with start-up, pump and CML references vdd/2 over rppd, vmid) ─► every block
```

## 2 Results

The table below gives every row of the specification and the project's own rows, with the
figure at each corner, from one run of `make test`: tt is 1.2 V and 27 °C, ss_hot is ss
devices at 1.14 V and 125 °C with the passives at their worst case, ff_cold is ff devices
at 1.26 V and −40 °C with the passives at their best case, and ss_cold is ss devices at
1.14 V and −40 °C with the passives at their worst case, the corner of least headroom. The
oscillator core and the charge pump are simulated from their extracted layouts (capacitance
only) in every bench that holds them, and the other blocks from their schematics. The model rows come from the behavioural loop fitted to the
blocks measured at the corner. Rows with mismatch samples give the worst sample.

<!-- results: written by make datasheet (namlc/datasheet.py) -->
Every generated figure comes from one run of ``signoff run`` on signoff/namlc.toml and signoff/vco_core.toml at commit edec851, which ended SIGNOFF OPEN for namlc and SIGNOFF PASS for vco_core. The corners are tt, ss_hot, ff_cold, ss_cold.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Status | Source |
|---|---|---|---|---|---|---|---|
| `band_cover_low`: Lowest frequency of the contiguous coverage of the eight bands (GHz) | ≤ 7.32 | 6.887 | 6.847 | 6.903 | 6.825 | met | extracted layout (core), schematic (bias, first divider, filter, window) |
| `band_cover_high`: Highest frequency of the contiguous coverage of the eight bands (GHz) | ≥ 7.68 | 7.893 | 7.944 | 7.811 | 7.970 | met | extracted layout (core), schematic (bias, first divider, filter, window) |
| `band_overlap`: Smallest overlap of adjacent bands, as a share of the narrower band (%) | ≥ 25 | 71.11 | 65.04 | 76.01 | 68.93 | met | extracted layout (core), schematic (bias, first divider, filter, window) |
| `bandwidth_low`: Smallest closed-loop bandwidth over every band, pump trim at reset (MHz) | ≥ 1.5 | 2.110 | 1.723 | 2.201 | 1.875 | met | model fitted at the corner |
| `bandwidth_high`: Largest closed-loop bandwidth over every band, pump trim at reset (MHz) | ≤ 4.5 | 3.893 | 3.642 | 3.835 | 4.112 | met | model fitted at the corner |
| `phase_margin`: Smallest phase margin over every band, pump trim at reset (deg) | ≥ 50 | 59.71 | 59.79 | 57.71 | 58.75 | met | model fitted at the corner |
| `jitter`: Integrated random jitter, 10 kHz to 100 MHz, estimate from the noise budget (ps) | ≤ 1.5 | 0.2451 | 0.2964 | 0.2165 | 0.2658 | met | model fitted at the corner |
| `jitter_stretch`: Integrated random jitter, stretch goal (ps) | ≤ 1.1 (stretch) | 0.2451 | 0.2964 | 0.2165 | 0.2658 | met, stretch | model fitted at the corner |
| `lock_time`: Lock time from release of reset to within 5 ps, band search included (us) | ≤ 15 | 9.860 | 10.39 | 9.866 | 10.27 | met | model fitted at the corner |
| `ref_spur`: Reference spur from the detector and pump ripple and the VCO gain (dBc), worst of 10 samples | ≤ −42 | −89.56 | −88.79 | −89.43 | −87.96 | met | schematic, with the extracted layout (core) |
| `static_phase_error`: Static phase error before trim, worst over the control-voltage window (ps), worst of 10 samples | ≤ 40 | 27.87 | 30.04 | 28.04 | 36.92 | met | schematic, with the extracted layout (core) |
| `power`: Supply power with the VCO at 7.68 GHz and the divide-by-4 output (mW) | ≤ 36 | 13.38 | – | – | – | met | schematic, with the extracted layout (core), logic from OpenSTA |
| `lock_tt`: Settling run, largest phase error over the last 20 reference cycles (ps) | ≤ 5 | 0.9187 | – | – | – | met | model oscillator and dividers, schematic detector, pump, filter and bias |
| `lock_tt_count`: Transistor run, largest deviation from 24 oscillator cycles a reference cycle | ≤ 0 | 0 | – | – | – | met | schematic with the extracted layout (core), whole deck |
| `lock_tt_sign`: Transistor run, +1 when the control voltage corrects the phase step | ≥ 1 | 1 | – | – | – | met | schematic with the extracted layout (core), whole deck |
| `lock_corners`: Settling run, largest phase error over the last 20 reference cycles (ps) | ≤ 5 | 0.9187 | 0.9599 | 1.982 | 0.5623 | met | model oscillator and dividers, schematic detector, pump, filter and bias |
| `lock_count`: Transistor run, largest deviation from 24 oscillator cycles a reference cycle | ≤ 0 | 0 | 0 | 0 | 0 | met | schematic with the extracted layout (core), whole deck |
| `lock_sign`: Transistor run, +1 when the control voltage corrects the phase step | ≥ 1 | 1 | 1 | 1 | 1 | met | schematic with the extracted layout (core), whole deck |
| `lock_start_error`: Settling run, phase error at its start (ps) | ≥ 100 | 185.0 | 148.8 | 212.3 | 139.1 | met | model oscillator and dividers, schematic detector, pump, filter and bias |
| `model_agreement`: Largest difference of model and transistor phase-step responses, share of the step (%) | ≤ 20 | 2.911 | 8.793 | 1.460 | 52.38 | not met, pending | model against the whole deck with the extracted layout (core) |
| `logic_failures`: Failed self-checks of the logic bench closed around the model | ≤ 0 | 0 | – | – | – | met | RTL around the model fitted at tt |
| `logic_checks`: Self-checks performed by the logic bench | ≥ 20 | 116 | – | – | – | met | RTL around the model fitted at tt |
| `logic_cal_fail`: The case where calibration cannot succeed raises its status flag | ≥ 1 | 1 | – | – | – | met | RTL around the model fitted at tt |
| `logic_reset`: Outputs unknown after reset in the Icarus reset test | ≤ 0 | 0 | – | – | – | met | RTL around the model fitted at tt |
| `flow_setup_slack`: Worst setup slack at the slow and fast corners, 5% derate (ns) | ≥ 0 | 1.534 | – | – | – | met | routed logic |
| `flow_hold_slack`: Worst hold slack at the slow and fast corners, 5% derate (ns) | ≥ 0 | 0.1025 | – | – | – | met | routed logic |
| `flow_route_violations`: Violations left after detailed routing | ≤ 0 | 0 | – | – | – | met | routed logic |
| `band_reserve`, project row: Band width between the window comparator's trip points, left beyond the search error after drift from -40 to 125 C (MHz) | ≥ 0 | 50.75 | 39.23 | 56.34 | 61.05 | met | extracted layout (core), schematic (bias, first divider, filter, window) |
| `bank_q_on`, project row: Smallest Q at 7.5 GHz of a bank unit with its switch on, so the bank keeps the tank's Q | ≥ 40 | 80.11 | 53.68 | 104.9 | 69.38 | met | extracted layout (core) |
| `varactor_q`, project row: Smallest Q at 7.5 GHz of the varactor branch on the kit's RF model, over the window | ≥ 10 | 11.54 | 11.12 | 12.14 | 10.84 | met | extracted layout (core) |
| `vmid_hold_step`, project row: Step of vmid when hold falls, with the varactor replica of the core as load (mV) | ≤ 5 | 2.591 | 1.024 | 2.876 | 0.2212 | met | schematic, with the extracted layout (core) as load |
| `output_pulse`, project row: Narrowest fabric-clock pulse over the nominal half-period, through divide changes and reset | ≥ 0.8 | 0.9813 | 0.8456 | 0.9793 | 0.8032 | met | schematic |
| `output_startup`, project row: Fabric-clock crossings of vdd/2 from the operating point to the first out_en, a start above it counting as one (edges) | ≤ 0 | 0 | 0 | 0 | 0 | met | schematic |
| `output_count`, project row: Largest deviation of the fabric-clock cycle count from fvco/N in settled windows at /2, /4 and /8 (cycles) | ≤ 0 | 0 | 0 | 0 | 0 | met | schematic |
| `output_swing`, project row: Smallest fabric-clock swing into 100 fF in the settled windows, as a share of vdd (%) | ≥ 90 | 109.3 | 104.4 | 109.1 | 109.9 | met | schematic |
| `core_overlap`: Smallest overlap of adjacent bands of the extracted core, as a share of a band (%) | ≥ 25 | 70.90 | 63.93 | 76.77 | 66.81 | met | extracted layout (core alone) |
<!-- end of results -->

The table comes from `.ci/run` on a clean clone of commit edec851 with an empty HOME, on 8
cores. It exited 0 after 2547 s with SIGNOFF OPEN for namlc (spec 33 of 34, faults 2 of 2,
lock 2 of 2) and SIGNOFF PASS for vco_core, and 762 tests passed. Every row is met at every
corner but one: model_agreement at ss_cold reads 52.4 % against 20 (20.4 % at best, on an
earlier design), after three recorded attempts. The benches took 304.1 CPU-minutes against a
budget of 190, because the core's RF devices now run on the kit's non-quasi-static RF form in
every bench that holds it. Both stand in signoff/pending, which also lists the project's weak
spots and one tool item. No release check was run on this design.

Since that run the charge pump has been drawn and every bench that holds it simulates its
extraction. `.ci/run` on a clean clone of commit e8e8142 with an empty HOME, on 8 cores, ran
55 min 50 s (354 CPU-minutes by `time`) with SIGNOFF PASS for chargepump (pump_mismatch
2.86 % at tt, 3.42 % worst of forty samples at the four corners, 2193 fF of wiring), SIGNOFF
OPEN for namlc (spec 31 of 36, faults 2 of 2) and SIGNOFF PASS for vco_core, and 829 tests
passed. It then stopped in the CPU table, because the loop bench at ss_cold, which stops at
its lock test, printed no CPU time. The benches' CPU sum, without that run, was 317.0
CPU-minutes against the budget of 190. The bench now prints its CPU time on that path too:
`.ci/run` on clean clones of commits 5d5c869 and 71fa14f beside the locked folder, with an
empty HOME, on 8 cores and nothing else running, exited 0 after 30 min 1 s and 32 min 51 s with
the same verdicts and the same figures, the loop bench at ss_cold giving 1115 and 1303 CPU-s.
Their benches' CPU sums were 181.3 and 199.0 CPU-minutes against the budget of 190, so the
budget is still missed, by a margin smaller than the spread between runs. No run confined to
two cores was made.

In that run the loop bench's transistor run is locked at tt, ss_hot and ff_cold, where
lock_count, lock_sign and lock_corners are met and model_agreement reads 5.3, 34.7 and 9.0 %
(schematic with the extracted core and pump). At ss_cold its baseline runs −0.54 MHz off but
its phase drifts 10.26 ps against 5, so the bench stops before its figures. On the design as
it stands, whose transistor run restarts its train one period after the first feedback period
within 2 % of the reference's, `signoff sim` of the loop bench finds the baseline locked at all
four corners (drift 2.78, 2.74, 0.79 and 4.83 ps at tt, ss_hot, ff_cold and ss_cold) and
model_agreement at 6.0, 104.8, 3.8 and 13.2 %, missed at ss_hot. `.ci/run` on a clean clone of c74befd beside the locked folder (empty HOME, 8 cores, nothing else
running) exited 0 after 38 min 31 s with the same figures: namlc SIGNOFF OPEN with 35 of 36 rows
met, model_agreement at ss_hot the one open, chargepump and vco_core SIGNOFF PASS, and a CPU sum
of 230.5 CPU-minutes against 190. The pump's dummy
node holds within 9.0, 10.4, 7.4 and 4.2 mV of cp_out at tt, ss_hot, ff_cold and ss_cold
(row dummy_offset, at most 15 mV), and static_phase_error reads 26.1, 21.4, 28.1 and 27.4 ps worst of
ten samples at the same corners. In those runs the datasheet generator stopped on the
missing ss_cold loop figures, and the table above, not generated again since, is still that of
edec851. The open rows and
the CPU budget stand in signoff/pending.

The datasheet (doc/datasheet.rst) gives the design for an integrator: ports, registers and
operating sequence, and the oscillator, loop, noise, power and drawn core in detail, with the
faults, the design review, the corner crossings (doc/crossings.md) and the open items. Its
tables are generated from the same run. The jitter is an estimate from simulated sensitivities
and device noise, because ngspice's devices are silent in transient.

## 3 Use

The project needs the sign-off command `signoff`, installed on the design machines, together
with ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenSTA, KLayout, Magic and the
IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every miss is listed in signoff/pending, which CI prints. Every make target that runs
Python first installs the pinned packages of requirements.txt into python3 when numpy, scipy,
matplotlib or pytest is missing, and .ci/run installs from the same list.

The main job runs the closed loop at the typical corner (the loop bench at tt), prints its
figures and writes doc/plots/lock_transient.png:

    make lock

The bench writes a line as each of its runs starts and ends (run, elapsed time, CPU-s), which
make shows as the run goes, and LOCK_JOBS (8 by default) sets how many ngspice runs go at once.
The plot shows the settling run's phase error with the 5 ps band about the static offset, and
the transistor run's and the model's answers of the control voltage to the 30 ps step. make
draws it from whatever the run left and then returns the run's own status. The transistor run
is judged only on a locked baseline. On a fresh clone of cb27014 with an empty HOME, on 8
cores, `make lock` built the models, the layouts and their extractions and ran the loop bench
at tt in 10 min 18 s (19.3 CPU-minutes by `time`, 341 CPU-s of them in the settling run) and
exited 0; the Python packages were already installed, so their install was not timed. On a fresh clone with a new Python environment and an empty HOME, `make pytest`
installed the packages and passed in 52 s.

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

On 8 cores a whole `.ci/run` took 2547 s (42 minutes) and 304.1 CPU-minutes on edec851, with
the core on the kit's RF form. The pump bench took 5381 CPU-s of that, its detector deck at
ss_cold and ff_cold about 180 CPU-s a sample, and the loop bench 6397 CPU-s. Before the RF form
a run took about 20 minutes and 134 to 151 CPU-minutes on 8 cores, and 72 minutes confined to
two cores (`taskset -c 0,1`, 3aa4bc8). The CPU figures vary by about 12 % from run to run of the
same benches. Each KLayout run has a temporary folder of its own, because two runs once shared
a temporary file of the kit's cell library (doc/notes/layout-temp-race.md).

The oscillator core and the charge pump are drawn by layout/vco_core.py and
layout/chargepump.py from the kit's parameterised cells. `make layout` writes
build/layout/vco_core.gds and build/layout/chargepump.gds, `make extracted` has signoff extract
each (Magic, capacitance only) and merges its equal transistor fingers into one instance each,
which the block's own configuration and namlc simulate, and `make layout-plot` draws
doc/plots/vco_core_layout.png and doc/plots/chargepump_layout.png. The GDS and the netlists stay
in build/. signoff/chargepump.toml holds the pump alone to its locked row pump_mismatch with
the short bench benches/pump_unit.py.

`make tuning` runs the band bench at tt and draws doc/plots/tuning_curves.png, the frequency
of every band against vctrl with the target range and the window's trip points. `make
datasheet RUN=build/signoff` writes the tables of doc/datasheet.rst (doc/datasheet/*.rst) from
the namlc and vco_core folders of a run of both configurations. The commit is taken from the
clone that holds the run, and must be given as `COMMIT=...` where git cannot tell it. `make
lock`, `make noise` and `make tuning` keep their runs in build/lock, build/noise and
build/tuning, so they leave a full run's folders alone.

Other targets: `make blocks` runs every block bench of benches/blocks.toml at the four
corners and writes doc/blocks.md; `make crossings` runs each block's shortest bench at three
crossings of supply, temperature and passives that CI does not run (benches/crossings.toml and
benches/crossings_blocks.toml, outside signoff/) and writes doc/crossings.md; `make rtl-lint`, `make synth` and `make cosim` build the
logic's lint, netlist and d_cosim library on their own.

The core's varactors, cross-coupled pairs and bank switches are simulated on the kit's RF form
(rfmode=1). `make crossings` also holds the bands on the quasi-static form. It makes
build/extracted/vco_core_merged_qs.spice, the merged netlist with every rfmode=1 set to 0, and
runs the whole band bench and the core-alone band bench on it at the four corners and the three
crossings, giving `-D merged=build/extracted/vco_core_merged_qs.spice` to `signoff sim` (both
configurations name the core's netlist as the variable merged). Chosen benches and corners are
rerun with `python3 benches/run_crossings.py build/crossings --corner tt vco_bands_qs`, which
replaces their entries in the record and keeps the others.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, pll_core.sp with instances only |
| layout/ | drawing scripts of the oscillator core and the charge pump |
| rtl/ | control logic, one SystemVerilog module a file (top pll_ctrl) |
| flow/ | Yosys synthesis script, and the stock OpenROAD flow's settings, constraints and hooks |
| models/ | behavioural oscillators (Verilog-A, compiled by OpenVAF) and the d_cosim wrapper of the logic |
| benches/ | command benches of signoff and the block benches |
| namlc/ | measurement, fitting, loop analysis, behavioural loop, CPU table and datasheet generator |
| tests/ | pytest suite, its own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, block bench record, plots |
| doc/datasheet/ | tables of the datasheet, generated by namlc/datasheet.py from a run |
