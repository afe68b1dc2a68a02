.. ============================================================================
..  design_review.rst  review findings and the runs that cover them
.. ============================================================================

=====================
namlc design review
=====================

1 Findings
==========

The plan was reviewed before design work by readers who had only the specification and the
plan. Findings 1 to 8 were shown with a failing case and fixed in the plan before any block was
designed. A second reading of the plan added findings 9 to 13, finding 14 came up in the first
closed loop, findings 15 to 25 came from the review of that loop and from the benches that
followed it, and findings 26 to 31 came with the drawn core, the noise budget and the power
bench. The table gives each failing case, its severity, the fix or the reason for none,
and the test or run that covers it with its present status. Figures marked CI come from the
``make test`` run recorded in the README, section 2; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - Loop centred too high. With a beta-multiplier pump current, Icp·R1 rises 1.4 to 1.5
       times at 125 °C and the bandwidth crosses 4.5 MHz at ss_hot.
     - high
     - Icp 60 µA from vdd/2 across ten rppd sections of R1's width and sheet, so Icp·R1
       follows only the supply. R1 and C1 re-centred on the measured gains (finding 19).
     - Model bench, every band over its locked span at every corner (CI: bandwidth
       1.52 to 3.82 MHz, margin at least 53.3 °, model). tests/test_loopcalc.py
       holds the analysis to the plan's 2.63 MHz and 60.7 °.
   * - 2
     - The count clock fvco/96 reaches 85 to 88 MHz at ff_cold, above the 80 MHz limit of
       synthesised logic.
     - high
     - The window clock is fvco/192 and only times windows; the logic counts its own clock.
     - Logic bench, case fast_320 (curves raised until band 0 reaches 8.4 GHz at a 320 MHz
       reference): window clock at most 40.6 MHz, logic clock at most 80 MHz, model. The
       flow bench times the routed logic with clk_logic at 12.5 ns and clk_window at
       20 ns (release run: setup slack 1.534 ns, hold slack 0.1025 ns).
   * - 3
     - cal_fail judged on a rejected band's count sets cal_fail on a band that would lock.
     - high
     - Each step's count is latched with its code; code 111 is judged on its own count and
       code 000 on band 1's count; a search not locked after 8 lock windows sets cal_fail.
     - Logic bench cases bit0_dropped, band0_correct (cal_fail low, lock) and no_band,
       beyond_band0, beyond_band7 (cal_fail set, lock low), all passing (CI, model).
       tests/test_pll_ctrl.py holds both boundaries of each rule.
   * - 4
     - Search voltage and varactor curve off the window at ff_cold, and no room for drift.
     - high
     - Window about vmid at every corner, AC-coupled varactors biased from a replica,
       window comparator that clears lock.
     - vco_bands at every corner at the comparator's trip points (CI). The pump bench
       sweeps five points over the window with mismatch (CI). The model locks from reset at
       305, 312.5 and 320 MHz at every corner by its own search (CI).
   * - 5
     - A transistor loop that settles to 5 ps needs over 30 minutes a corner.
     - high
     - The two-run form: a settling run with the behavioural oscillator and dividers, and a
       transistor run of the whole deck started in lock with a 30 ps reference step.
     - Loop bench at every corner (CI: lock rows met, settling error 1.03 ps at
       worst, count 0 and sign +1 at every corner). The transistor run is about 64 ns: four
       baseline cycles, the step and ten cycles after it.
   * - 6
     - CI does not fit its time on 2 cores.
     - medium
     - CPU budgets per bench, faults aimed at short benches, and a budget for
       ``make test`` of 150 CPU-minutes, 190 since the fourth corner.
     - Every bench prints cpu_s; ``make test`` prints the table and the sum. A whole CI
       on a clean clone of 3aa4bc8 confined to two cores (``taskset -c 0,1``) exited 0
       after 4321 s, with 140.3 CPU-minutes in the benches.
   * - 7
     - Jitter shares do not follow from their sources.
     - medium
     - Budget re-split to 0.38 ps.
     - Noise budget of the model bench at every corner, an estimate from simulated
       sensitivities and device noise on the extracted core (CI). tt gives
       0.428 ps on the worst band (band 1): varactor bias 342 fs,
       R1 139 fs, PMOS pair of the core 116 fs, reference 103 fs,
       pump and detector 101 fs, R3 98 fs, NMOS pair 42 fs, coil
       31 fs, reference buffer 5 fs. ss_hot gives 0.513 ps and ff_cold
       0.430 ps, where the PMOS pair's flicker rises to 257 fs. The varactor
       bias lies outside the plan's split (finding 30). Dividers are not estimated.
       tests/test_noise.py holds the integration to a white source through a first-order
       loop.
   * - 8
     - Reset at /2 swaps the tap before the retimed gate closes, so a runt reaches clk_out.
     - medium
     - The post-divider applies div_sel through a latch that is open only while its retimed
       gate is closed.
     - Output bench at every corner (CI: narrowest pulse 0.818 of the half-period,
       schematic). Logic bench, divide cases: out_en falls 4 cycles before div_sel changes
       and rises 4 after (CI, model).
   * - 9
     - At a corner with low oscillator gain the band is narrow, and the search can leave the
       target outside the window with nothing left for drift.
     - high
     - Band width raised toward 340 MHz, band step about 100 MHz, ib_vco mostly from the
       supply-referenced rppd current.
     - Project row band_reserve in vco_bands at every corner (CI: 57.0 MHz at worst,
       extracted core).
   * - 10
     - No bench sees clk_out, so a dead /2 or /8 output passes every row.
     - high
     - A transistor output bench at every corner.
     - Project rows output_pulse, output_count and output_swing (CI, schematic).
   * - 11
     - The keep rule of the search has the wrong sign.
     - high
     - Keep a bit (a lower band) when the count is at most 192 plus half a band step. The
       planted logic fault is the opposite comparison.
     - Logic bench (CI: no failure, model). Fault search_keep is caught by logic_failures
       (45 failed checks on a patched copy, logic bench at tt). See also finding 22.
   * - 12
     - vco_bands without the first divider reads every band about 80 MHz high.
     - high
     - vco_bands loads the tank with both CML stages, as in the product.
     - vco_bands at every corner on the extracted core (CI).
   * - 13
     - out_of_window is asynchronous and can change close to a clk_logic edge.
     - medium
     - out_of_window passes a two-flop synchroniser before the sequencer and the status
       register.
     - rtl/pll_ctrl.sv (synchroniser instance), tests/test_pll_ctrl.py (out_of_window clears
       lock and sets the sticky lost bit), Verilator lint with -Wall clean.
   * - 14
     - The settling rows read the phase error from zero, which would hold the detector and
       pump's static offset to 5 ps.
     - medium
     - The loop bench measures the static offset open loop at the locked control voltage and
       takes the settling figures from it.
     - Loop bench at every corner (CI). The offset over the window and over mismatch is the
       pump bench's static_phase_error row (finding 20).
   * - 15
     - The loop bench cost 2080 to 2170 CPU-s a corner and CI 121 CPU-minutes on 8 cores,
       which would approach the 120-minute limit on 2 cores once the model, logic and pump
       benches came.
     - high
     - One transistor run started in lock replaces the alignment pass and the stepped and
       flat pair; the settling run stops 20 cycles after a settled test by count; a shorter
       static-offset run; KLU on the whole deck.
     - Loop bench prints each part's CPU (CI: 1014 to 1076 CPU-s a corner). ``make test``
       prints the sum against 150 CPU-minutes.
   * - 16
     - vmid sagged from 0.60 to about 0.56 V under the varactor replica once hold fell, so
       every band moved by about 40 MHz between the search and the locked loop.
     - high
     - The vmid divider sections are about 1 kΩ, so vmid sees 4 kΩ, and the hold buffer's
       offset was trimmed (doc/notes/vmid-replica-load.md).
     - Project row vmid_hold_step in the bias bench, at most 5 mV (CI: 2.96 mV at
       worst, extracted core as load).
   * - 17
     - The oscillator fit and the whole deck disagreed by about 20 MHz, so the preset did not
       land in lock and the loop slewed through the step.
     - high
     - The ripple on vctrl was not the cause (under 1 MHz). The causes were the deck's 10 nS
       shunt on the vmid divider, the start kick charging the varactor bias, and a pump
       enabled late. The fit drives vctrl through R3 and C3, cancels the bias charge, and the
       deck uses the shunt for its operating point only (doc/notes/transistor-loop-preset.md).
     - Loop bench prints the phase drift over the baseline cycles before the step (CI:
       1.91 ps at worst, under 10 ps).
   * - 18
     - vco_bands and band_reserve assumed a window of vmid ± 0.225 V, while the comparator
       trips at vmid ± 0.1875·vdd (± 0.214 V at 1.14 V).
     - medium
     - vco_bands measures the trip points and the locked vmid in its own run and reads every
       band there.
     - vco_bands at every corner (CI, schematic).
   * - 19
     - The measured oscillator gain (up to 1020 MHz/V) and the detector's gain near lock (up
       to 1.4 times the pump current) put the widest band above 4.5 MHz.
     - high
     - R1 4.95 kΩ and C1 69 pF after five recorded attempts
       (doc/notes/loop-bandwidth-attempts.md), then R1 6.36 kΩ for the lower gain of the
       short-channel varactor (finding 26). The gain spread over bands (1.9 to 2.8:1)
       exceeds the plan's 1.6:1, but every band keeps 1.5 to 4.5 MHz and 50 °, so the pump
       is not scaled by the band code.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin at every corner (CI).
   * - 20
     - The detector and pump settled at 7.2, 24.3 and −5.4 ps at the lock voltage, spread
       23 ps over the window, and with mismatch reached 46 ps at ss_hot.
     - high
     - Pump current units at four times the area, the detector's db pull-down 4u and its
       feedback evaluate stack 2.9u (doc/notes/static-phase-error-attempts.md, attempts 9
       to 11).
     - Pump bench rows static_phase_error and ref_spur, ten mismatch samples at every corner
       (CI: 25.6 ps and −91.3 dBc at worst, extracted core).
   * - 21
     - Each bench carried its own ngspice runner and log check, so a failed run could pass
       one bench and fail another.
     - medium
     - Every bench runs ngspice through namlc/spice.py, with one log check and one CPU count.
     - tests/test_spice.py (exit code, each failure mark, a failed measure, a garbled deck);
       tests/test_bench_failures.py (a bench given a broken netlist exits non-zero and
       prints no figure).
   * - 22
     - With the measured band step (77 to 114 MHz, 1.0 to 1.5 counts for half a step) the
       keep threshold of 194 ended searches one band below the nearest, up to 98 MHz from
       the target.
     - high
     - Keep threshold 193 and a final choice between the last two codes by their own counts
       (doc/notes/search-keep-threshold.md).
     - tests/test_pll_ctrl.py (both orders, a tie, code 000); logic bench cold starts end on
       the nearest band (CI, model).
   * - 23
     - The lock gained the drawn core's limits, so ``signoff run`` fails until a
       configuration includes them.
     - medium
     - signoff/vco_core.toml includes the locked limits, lists the core with an empty layout
       and runs vco_bands on the core alone.
     - signoff/vco_core.toml in CI on the drawn core: DRC clean in the kit's deck, LVS
       matched, core_overlap on the extracted core alone
       (CI: 77.5 % at worst), faults bank_drain_open (caught by LVS)
       and bank_unit_swapped (caught by core_overlap).
   * - 24
     - The start of oscillation charges the varactor bias by 25 to 50 mV, which the replica
       removes with a time constant of 0.3 to 0.5 µs, so the band runs 20 to 30 MHz high for
       the first microsecond after start-up.
     - medium
     - None in the circuit. A 600 ns run of band 4 at tt put the excess at 12.6 MHz when
       the 0.6 µs settle state ends and at 2.0 MHz averaged over the first search window,
       well inside the band reserve. A replica at four times the current settles in 114 ns
       but loads vmid by 5 mV (doc/notes/vco-varactor-bias-settling.md).
     - The open-loop benches hold the bias or cancel the charge
       (doc/notes/vco-open-loop-settling.md). ss_hot and ff_cold were not run.
   * - 25
     - The model bench read the detector's gain while the pump's dummy node was still
       falling from vdd, so the crossing came out at 35, 70 and 8 ps and the gain on the flat
       part of the curve. At ss_hot the model then answered the 30 ps step with 25 % less
       vctrl than the transistors (agreement 26.2 %).
     - high
     - The detector runs start the dummy node at vctrl, read offsets of −30, 0 and +30 ps,
       and refuse a crossing that moves by more than 1 ps between the two cycles read
       (doc/notes/detector-gain-near-lock.md, doc/notes/model-agreement.md).
     - Loop bench row model_agreement at every corner (CI: 6.6 % at worst, model
       against transistors). tests/test_fit.py (slope and crossing in both orders, a moving
       crossing refused, garbled input).
   * - 26
     - The varactors are simulated on the kit's quasi-static model, which has no resistance
       in series with the channel. On the kit's RF model the varactor branch has a Q of 4.0
       to 4.4 at 7.5 GHz (about 2 for one 33-finger instance), so the bands, the swing and
       the phase noise of every oscillator bench are optimistic.
     - high
     - Fixed. The varactor is an inversion-mode PMOS at L 0.18 um in 240 single fingers of
       1 um a side, with a 1.68 pF coupling capacitor, a replica at the same L and a 5.4 pF
       bias capacitor. The bank units grew by 1.2, the coil fell to 0.812 nH and R1 rose to
       6.36 kOhm to keep the bands and the loop centred (doc/notes/varactor-q-attempts.md,
       six recorded attempts).
     - Project row varactor_q in the varactor bench on the extracted core
       (release run: 17.52 at worst).
   * - 27
     - Extraction cut the band step by about 30 % (capacitance between the drain and source
       strips of each bank switch bridges the open switch) and lowered every band, so
       band_cover_high failed at ff_cold with the 1 nH coil.
     - high
     - Coil at 0.958 nH (doc/notes/extracted-band-plan.md), then 0.812 nH with the varactor
       of finding 26. The coverage margins are 142 and 153 MHz at the worst corners.
     - vco_bands on the extracted core at every corner
       (release run: coverage at least from 7.178 to 7.832 GHz).
       The coverage margin is listed in signoff/pending with finding 32.
   * - 28
     - Magic writes every finger as its own transistor (559 for the core's 40), which made
       every bench holding the core 3 to 17 times slower. Summing the fingers into one
       device with ng moved the tank capacitance by 65 fF.
     - high
     - The benches simulate the extraction with equal fingers merged into one instance
       with m, which the kit's model multiplies exactly (411.45 fF either way in an AC run
       of the core at tt) (doc/notes/extracted-core-fingers.md).
     - tests/test_fingers.py. The core-alone band bench took 35 to 40 CPU-s a corner in CI.
   * - 29
     - Each rppd body extracted as a floating net holding its capacitance, and with those
       nets the pump bench stopped with a time step too small in 4 of 10 samples at tt.
     - high
     - The merge step of ``make extracted`` folds each body's capacitors equally onto its
       resistor's two nets (doc/notes/vco-extracted-resistor-bodies.md). The extraction's
       own handling is listed in signoff/pending as a tool item.
     - Pump bench, ten samples at every corner (CI).
   * - 30
     - The varactor bias (replica node vbias behind 3 kOhm) is the largest jitter source
       and has no share in the plan's budget.
     - medium
     - Not changed; the jitter row and its stretch hold (doc/notes/varactor-bias-noise.md).
       A larger replica at the same current density would lower it and also shorten the
       start-up settling of finding 24.
     - Noise budget of the model bench
       (CI: 0.513 ps at worst, at ss_hot, of which the
       varactor bias gives 410 fs).
   * - 31
     - The logic takes 0.99 mW in OpenSTA on the typical library against its 0.3 mW
       budget, 0.75 mW of it in the clock pins of its 184 flip-flops.
     - low
     - Not changed; the supply row has over 20 mW of margin. Clock gating of the registers
       that hold in lock would lower it (doc/notes/logic-clock-power.md).
     - Power bench at tt (CI: 0.99 mW of 12.69 mW).
   * - 32
     - The band plan follows the varactor's quasi-static model, as every oscillator bench
       runs it. With rfmode=1 on the varactors, the core alone at tt covers 6.946 to
       7.761 GHz against 7.291 to 8.058 GHz, 300 to 345 MHz lower with a gain 40 % higher,
       which would leave 7.68 GHz uncovered.
     - high
     - Open. Which form the plan should follow is not settled, because the RF form's
       extra capacitance may overlap the extracted wiring (doc/notes/varactor-q-attempts.md,
       section 6).
     - Core-alone band bench at tt on both forms (schematic change in a scratch copy).
       Listed in signoff/pending as band_cover_margin.
   * - 33
     - The post-divider's gate, hold and retiming latches could start in either state at the
       operating point, so clk_out moved once before the first out_en at ss_hot and
       ff_cold.
     - high
     - Each latch keeps only its closed level without its input, with a small leak towards
       it, and the hold latch's keeper is 1.2 um (doc/notes/postdiv-start-state.md).
     - Project row output_startup in the output bench at every corner
       (release run: 0 edges).
   * - 34
     - At ss devices, 125 °C and the passives' best case, the second CML divider stage's hold
       loop fell below a gain of one, so it stopped dividing.
     - high
     - Hold pair widened from 8 to 12 um (doc/notes/cml-div2-hold-pair-low-rppd.md).
     - cml_div2 block bench at the crossings (doc/crossings.md) and the three corners
       (doc/blocks.md).
   * - 35
     - The crossings outside CI show misses that the three corners do not: the /2 fabric clock stops at ss devices, −40 °C and 1.14 V with the passives at their worst case; the coverage starts at 7.378 GHz at ss devices, 125 °C and 1.14 V with the passives at their best case, so 305 MHz does not lock there; the static phase error reaches 41.7 ps at ss and −40 °C; and one pump sample stops on convergence at ff and 125 °C.
     - high
     - The /2 output and the pump rows at ss_cold and the stop at ff devices and 125 °C
       are mended (R1 and R9 below), and ss_cold is a signoff corner. The coverage at ss
       devices and 125 °C with the passives' best case is open
       (doc/notes/band-cover-ss-bcs.md).
     - ``make crossings`` (doc/crossings.md). The coverage miss is listed in
       signoff/pending.

Review of the built design
--------------------------

With every row met at tt, ss_hot and ff_cold, the built design was read again as at a PLL
design review, and runs were made at the corner crossings and on a fresh clone. The findings
below were fixed in this release or are open. Each names its failing case, its fix and the run
that covers it. ss_cold (ss devices, 1.14 V, −40 °C, passives at their worst case) became the
fourth signoff corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - At ss_cold the /2 fabric clock stops (output bench: count error 7 cycles, swing 0 %).
       The beta-multiplier currents fall to 12.6 µA against 20, since they go as
       1/(µ·R²), and the converter's self-biased slicer sits at its threshold with no gain
       at 3.84 GHz.
     - high
     - The CML stages, the selector and both converters take their currents from a second
       reference, vdd/2 across 60 kΩ of rppd 2 µm wide, the loads' width and sheet, so
       each swing I·R is vdd/2 times a resistor ratio (17.0 to 23.5 µA over the corners).
       Converter amplifier at 40 units with 1.6 kΩ loads, slicer 5.5 and 10 µm with
       120 fF coupling, selector loads 1 kΩ with a steered tail, post-divider select
       NAND at 3.8 µm (doc/notes/output-path-ss-cold.md and the notes it names).
     - Output rows at the four corners in CI and at the three crossings
       (doc/crossings.md). Block benches print each tail current and swing
       (doc/blocks.md). output_pulse at ss_cold has little margin and is listed as a
       weak spot.
   * - R2
     - The band plan held only on the kit's quasi-static transistor model. On the RF form
       (rfmode=1) the whole band bench at tt covered 6.724 to 7.509 GHz, so
       band_cover_high missed 7.68 GHz by 171 MHz. On the quasi-static form the coverage
       started at 7.378 GHz at ss devices, 125 °C, 1.14 V and passives at their best case.
     - high
     - The varactors, pairs and bank switches carry rfmode=1, which the extraction keeps.
       Longer fingers (varactor 4 µm, NMOS pair 8 µm, PMOS pair 4 µm) bring the two forms
       within 50 MHz at the top of the range. The bank units and switches grew by 1.4 for
       a step of about 105 MHz, and the coil went to 0.791 nH for the drawn core
       (doc/notes/rf-form-band-plan.md).
     - Band rows and core_overlap at the four corners in CI on the RF form (CI on edec851:
       6.825 to 6.903 GHz at the low end, 7.811 to 7.970 GHz at the high end). ``make
       crossings`` on d3a1b7a ran the band benches on the RF form at the three crossings and
       on the quasi-static form at all seven corners, with at least 85 MHz of cover margin at
       both ends on both forms (doc/crossings.md).
   * - R8
     - ``make lock`` and ``make noise`` fail on a fresh clone, because neither builds the
       drawn core and its extraction.
     - medium
     - lock, noise, tuning, test and crossings depend on the merged extracted netlist,
       the compiled models and the logic's d_cosim library.
     - ``make lock`` on a fresh clone of 31495c8 with an empty HOME: exit 0 after
       1502 s, settle error 1.74 ps and agreement 3.6 % at tt (schematic blocks,
       extracted core). Again on ed09332: exit 0 after 592 s, settle error 1.74 ps and
       agreement 3.5 %. Again on edec851, with the core on the RF form: exit 0, settle error
       0.92 ps and agreement 2.9 %.
   * - R9
     - At ss_cold the pump bench gives static phase errors of 18.0 to 41.7 ps over ten
       samples, and sample 6 stops on "charge does not fall as the feedback lags". One
       sample at ff devices, 125 °C and 1.14 V stops on "timestep too small".
     - high
     - Sample 6 was a bench fault. Its slope was read between two cycles 1.5 ps apart,
       while one cycle's charge scatters by up to 0.33 fC at ss_cold. Fixed delays show a
       steady slope of 60 to 100 µA with no dead zone. The slope is now read over at least
       10 ps of offset. The late offset at ss_cold came from the end of the source pulse,
       so the dnb pull-up went from 1 to 2 µm, and the follower's loads from 6 to 36 µm
       halve its offset at the top of the window. The ff_hot stop was a singular rppd
       node at a source breakpoint, cured by rshunt=1e12 in the bench
       (doc/notes/pump-bench-charge-scatter.md, doc/notes/pfd-source-end-ss-cold.md,
       doc/notes/pump-bench-timestep-crossings.md).
     - Pump rows with ten samples at the four corners in CI, two samples at the
       crossings in ``make crossings``. The pfd_pump block bench prints pfd_gain_min,
       the least detector slope near zero offset over the pump current.
   * - R11
     - At ss_cold the settling run ends 5.10 ps from the static offset of 27.0 ps and
       model_agreement reads 61.8 %. The transistors' vctrl moves 1.4 to 5.9 mV over the
       ten cycles after the step and the model's 0.17 to 2.3 mV.
     - high
     - The settling run's lock point moved with its time points at ss_cold, by up to 19 ps
       between a 10 ps and a 200 ps step limit, while the static run had converged. The
       run now ends on time points every 10 ps over the 640 ps after each reference edge
       once its coarse part has settled, and is judged on those cycles alone. The
       transistor run drifted at ss_cold, because the pump's dummy node rises 75 mV above
       cp_out while the detector idles before the first feedback edge. Its answer is now
       read against the same whole-deck run without the step
       (doc/notes/settling-run-lock-point-ss-cold.md, doc/notes/model-agreement.md,
       section 4).
     - Loop rows at the four corners in CI (lock_corners 0.93 ps at ss_cold).
       model_agreement at ss_cold went from 61.8 to 20.4 %, and read 51.0 % in the CI
       run after the whole deck's operating point was given larger shunts, which start
       the transistor run 5.6 mV of vctrl from lock. It stays open in signoff/pending
       after three recorded attempts, and the dummy node's offset is listed as a weak
       spot.
   * - R13
     - In the whole-deck transistor run at tt, vctrl carried 12.7 mV at twice the
       oscillator frequency (26.6 mV peak to peak). The varactors' second-harmonic
       charge adds at their common node, whose only capacitor, C3, sat in the filter
       block.
     - medium
     - C3 moved into the core as two plates of 1.2 pF beside the varactors, and the
       filter was re-planned around it (C2 1 pF, R3 1 kΩ), so the third pole sits at
       47 MHz and costs under 4 ° at the highest crossover. The larger node and the
       smaller R3 also lower R3's noise (doc/notes/vctrl-ripple-bypass.md).
     - The loop bench prints tran_vctrl_ripple_2f0_mv from its transistor run at every
       corner in CI. At tt it read 10.33 mV before the change and 4.42 mV after it (loop
       bench, extracted core with the plates added to the netlist by hand). On the drawn
       core, CI on edec851 reads 5.23, 3.91, 7.15 and 3.50 mV (tt, ss_hot, ff_cold,
       ss_cold).
   * - R14
     - The bias bench's hold case loads vmid with an ideal 1.4 kΩ and 60 pF in place of
       C1, while the product's vmid carries the loop filter through its hold switches and
       the core's varactor replica.
     - medium
     - The case loads vmid with the loop filter subcircuit and the core, whose tank ends
       are tied. It prints the settling of C1 and of vctrl.
     - Row vmid_hold_step in CI at the four corners. At ss_cold C1 takes 0.99 to 1.14 µs
       to settle within 5 mV, beyond the 0.6 µs settle state, and is listed as a weak
       spot (doc/notes/vmid-settling-bound.md).

Review after the fourth corner and the RF form
----------------------------------------------

With four signoff corners and the core on the kit's RF form, CI at d211a54 was read again as at
a PLL design review. The findings below name the failing case, the fix and the run that covers
each. The pump was drawn in the same release, the second drawn block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R16
     - The loop bench judged count, sign and agreement at ss_cold on a transistor run that
       was not in lock. vctrl climbed from its preset 0.591 V to 0.735 V before the first
       feedback edge, the oscillator ran 97 MHz below 24 times the reference (23.73 to 23.83
       cycles a reference cycle), and lock_count read 0 because it rounded each cycle's
       count. model_agreement's 52.4 % compared the model with an acquiring loop.
     - high
     - lock_count sums the oscillator cycles over the judged run against 24 a reference
       cycle. The transistor run holds cp_out and vctrl at the preset through a bench
       switch, clears the detector once the feedback is low, starts the reference on the
       first feedback edge, and releases the switch over 200 ps one period after the
       first feedback period within 2 % of the reference's
       (doc/notes/loop-start-divider-first-period.md). It judges the step only on a
       baseline within 3 MHz and 5 ps. The twin run without the step is gone (doc/notes/transistor-loop-preset.md).
     - tests/test_lockfig.py gives lock_count the recorded ss_cold counts and expects a
       miss. The covering run at ss_cold, started 50 mV off the preset
       (tests/faults/loop_preset_off.patch, run by hand), slipped 3 cycles with the
       baseline 65.4 MHz off, where the old rounding read 0. The loop bench prints
       tran_frequency_offset_mhz and tran_pre_step_drift_ps at every corner. On this
       design the baseline is locked at all four corners (+0.91, +0.08, −0.88 and
       +0.32 MHz, 2.78, 2.74, 0.79 and 4.83 ps at tt, ss_hot, ff_cold and ss_cold, signoff
       sim of the loop bench); R24 removed the −5.9 MHz at ss_cold.
   * - R17
     - CI took 320 CPU-minutes. The pump bench spent 5570 CPU-s, mostly at the cold
       corners, where the core's off bank switches on the RF form held its step near
       1.4 ps over the whole cycle. The R1 fault reran the model bench at four corners
       (1333 CPU-s).
     - medium
     - The pump deck runs the core's pairs and bank switches on the quasi-static form and
       the varactors on the RF form, with trtol=0.1 and a 40 ps step limit, which also
       ends the charge scatter that stopped the quasi-static copy
       (doc/notes/pump-bench-run-cost.md). The R1 fault is caught by the project row
       icp_r1 on the loop gain bench (about 4 CPU-s a corner), and the model bench's catch
       stays as a release fault (doc/notes/loop-gain-row.md).
     - The two forms of the pump deck were compared on the same samples at every corner,
       within 1.4 ps. The CPU table of CI, in the README. ci_cpu_budget stays open while
       the sum is over 190 CPU-minutes.
   * - R18
     - At ss_cold the dummy node's two followers have no input headroom around mid-rail,
       and dum rose 75 mV above cp_out while the detector idled.
     - high
     - A two-stage amplifier was withdrawn because its class A output rang in the loop.
       Both followers' input pairs now run in weak inversion, with wide low-density
       tails, the PMOS pair in a well of its own, and a cascode on each feedback drain
       (doc/notes/pump-dummy-node-idle-ss-cold.md). The 0.28 V rise in the whole deck
       came from R24, not from the followers.
     - Bench pump_dummy at every corner with the project row dummy_offset (15 mV):
       9.02, 10.43, 7.45 and 4.19 mV at tt, ss_hot, ff_cold and ss_cold. In the whole
       deck at ss_cold, with R24 mended, dum came within 2 mV of cp_out.
   * - R19
     - Static phase error rose from 19.5 to 27.1 ps to 27.9 to 36.9 ps.
     - medium
     - Reverting C2 to 3 pF or the shunts to 1 TΩ moved no point by more than 1.7 ps
       (pump bench, no mismatch), so neither change caused it. Smaller switches and a
       stronger dnb pull-up brought tt to 23.2 ps but moved the pump's mismatch at
       ss_hot past 5 %, and were withdrawn (doc/notes/static-phase-error-attempts.md).
     - static_phase_error at four corners with ten samples in CI. The drawn pump's drive
       nets must stay near 2 fF, or the detector's skewed stages need resizing
       (doc/notes/pump-layout-switch-drive-wiring.md).
   * - R24
     - The whole deck's operating point needs 330 nS from every node to ground. At
       ss_cold that current left the pump's source mirror gates 60 mV below vbp through
       their transmission gates, the source ran at ten units in place of six, and the
       gates came back only over microseconds. The baseline ran 5.9 MHz off and dum
       rose until the followers ran out of current.
     - high
     - The transistor run presets the gates of the segments that are on to vbp and
       ib_cp as the static run reads them (10 GΩ shunts)
       (doc/notes/whole-deck-pump-mirror-gates.md).
     - Probes on the dummy node's branches in the ss_cold deck: the source current fell
       from 102.5 to 52.6 µA. The loop bench at four corners on this design.
   * - R25
     - The whole deck's time step collapsed to 3e-24 s just after the control script
       resumed from a halt: at ff_cold halfway up the first feedback edge, at ss_hot
       just after a halt at 0.95 vdd. The power bench at tt and the loop bench at
       ff_cold gave no value in CI on 361e4d2.
     - high
     - One start sequence for both benches, halted near the rail, and one rerun of a
       collapsed transistor run with a 1.13 times shorter step limit
       (doc/notes/whole-deck-halt-on-feedback-edge.md).
     - Reruns of the ff_cold and ss_hot decks with the halt moved. The power bench at tt
       and the loop bench at four corners ran through on this design.
   * - R23
     - The first drawn pump put 20 to 31 fF on each switch drive net, and the static
       phase error at tt rose from 12 to 44 ps (pump bench, two samples).
     - high
     - Both switches of a pair at the row's pin end, the drive tracks at the foot of their
       channel with a free track above, so the drive nets carry 1.9 to 2.4 fF.
     - chargepump configuration (DRC, LVS, pump_mismatch at tt and pump_mismatch_corners
       with ten samples at four corners, the sink_unit_moved fault), and every namlc bench
       that holds the pump simulates its merged extraction.
   * - R26
     - The datasheet gave the 15 µs lock time beside the lock flag, which rises four lock
       windows after the count holds, after 15 µs.
     - medium
     - The operating sequence says when the flag rises.
     - Datasheet, section 4; no run.


2 Open checks
=============

The band plan on the RF form (finding 32, R2) and the coverage at ss devices, 125 °C and the
passives' best case (finding 35) are met on both model forms. With the loop bench judged on a
locked baseline (R16), the pump's mirror gates preset (R24) and the train restarted after the
first regular feedback period, the transistor run is locked at all four corners, and
model_agreement reads 104.8 % at ss_hot. CI's CPU sum is over its budget. The weak spots are
the post-divider's hold timing, output_pulse and the hold settling of C1 at ss_cold, the static
phase error at ff devices, 125 °C and 1.14 V, the varactor branch's Q and the oscillator's figure
of merit at ff_cold. Each is listed in signoff/pending, which CI prints, with the tool item of
finding 29.
