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
closed loop, and findings 15 to 25 came from the review of that loop and from the benches that
followed it. The table gives each failing case, its severity, the fix or the reason for none,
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
       1.60 to 4.27 MHz, margin at least 54.2 °, model). tests/test_loopcalc.py
       holds the analysis to the plan's 2.63 MHz and 60.7 °.
   * - 2
     - The count clock fvco/96 reaches 85 to 88 MHz at ff_cold, above the 80 MHz limit of
       synthesised logic.
     - high
     - The window clock is fvco/192 and only times windows; the logic counts its own clock.
     - Logic bench, case fast_320 (curves raised until band 0 reaches 8.4 GHz at a 320 MHz
       reference): window clock at most 40.6 MHz, logic clock at most 80 MHz, model. The
       flow's timing at 80 MHz is not built yet.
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
     - Loop bench at every corner (CI: lock rows met, settling error 1.40 ps at
       worst, count 0 and sign +1 at every corner). The transistor run is about 64 ns: four
       baseline cycles, the step and ten cycles after it.
   * - 6
     - CI does not fit its time on 2 cores.
     - medium
     - CPU budgets per bench, faults aimed at short benches, and a budget of 130
       CPU-minutes for ``make test``.
     - Every bench prints cpu_s; ``make test`` prints the table and the sum (CI:
       105.2 CPU-minutes). A two-core CI run was not made.
   * - 7
     - Jitter shares do not follow from their sources.
     - medium
     - Budget re-split to 0.38 ps.
     - Noise budget of the model bench at every corner, an estimate from simulated
       sensitivities and device noise on the schematic core. Its ``make noise`` run at tt
       gives 0.44 ps on the worst band (band 2): varactor bias 345 fs, R1 147 fs, PMOS pair
       of the core 128 fs, pump and detector 106 fs, R3 105 fs, reference 104 fs, NMOS
       pair 42 fs, coil 32 fs, reference buffer 5 fs. ss_hot gives 0.53 ps and ff_cold
       0.45 ps, where the PMOS pair's flicker rises to 293 fs. The varactor bias lies
       outside the plan's split (doc/notes/varactor-bias-noise.md). Dividers are not
       estimated. tests/test_noise.py holds the integration to a white source through a
       first-order loop.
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
     - Project row band_reserve in vco_bands at every corner (CI: 55.9 MHz at worst,
       schematic).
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
     - vco_bands at every corner (CI, schematic). The extracted core does not exist yet.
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
     - Loop bench prints each part's CPU (CI: 919 to 953 CPU-s a corner). ``make test``
       prints the sum against 130 CPU-minutes.
   * - 16
     - vmid sagged from 0.60 to about 0.56 V under the varactor replica once hold fell, so
       every band moved by about 40 MHz between the search and the locked loop.
     - high
     - The vmid divider sections are about 1 kΩ, so vmid sees 4 kΩ, and the hold buffer's
       offset was trimmed (doc/notes/vmid-replica-load.md).
     - Project row vmid_hold_step in the bias bench, at most 5 mV (CI: 2.96 mV at
       worst, schematic).
   * - 17
     - The oscillator fit and the whole deck disagreed by about 20 MHz, so the preset did not
       land in lock and the loop slewed through the step.
     - high
     - The ripple on vctrl was not the cause (under 1 MHz). The causes were the deck's 10 nS
       shunt on the vmid divider, the start kick charging the varactor bias, and a pump
       enabled late. The fit drives vctrl through R3 and C3, cancels the bias charge, and the
       deck uses the shunt for its operating point only (doc/notes/transistor-loop-preset.md).
     - Loop bench prints the phase drift over the baseline cycles before the step (CI:
       1.96 ps at worst, under 10 ps).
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
       (doc/notes/loop-bandwidth-attempts.md). The gain spread over bands (1.9 to 2.8:1)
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
       (CI: 33.0 ps and −88.7 dBc at worst, schematic).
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
     - signoff/vco_core.toml in CI; its row core_overlap stands in signoff/pending until the
       core is drawn (schematic 72.8 % at worst).
   * - 24
     - The start of oscillation charges the varactor bias by 25 to 50 mV, which the replica
       removes with a time constant of 0.3 to 0.5 µs, so the band runs 20 to 30 MHz high for
       the first microsecond after start-up.
     - medium
     - None in the circuit yet. The benches hold the bias or cancel the charge in their
       open-loop runs (doc/notes/vco-open-loop-settling.md). The settle state of the
       sequencer lasts 0.6 µs, so the first search window still sees part of it.
     - Listed in signoff/pending as vco_bias_settling.
   * - 25
     - The model bench read the detector's gain while the pump's dummy node was still
       falling from vdd, so the crossing came out at 35, 70 and 8 ps and the gain on the flat
       part of the curve. At ss_hot the model then answered the 30 ps step with 25 % less
       vctrl than the transistors (agreement 26.2 %).
     - high
     - The detector runs start the dummy node at vctrl, read offsets of −30, 0 and +30 ps,
       and refuse a crossing that moves by more than 1 ps between the two cycles read
       (doc/notes/detector-gain-near-lock.md, doc/notes/model-agreement.md).
     - Loop bench row model_agreement at every corner (CI: 8.7 % at worst, model
       against schematic). tests/test_fit.py (slope and crossing in both orders, a moving
       crossing refused, garbled input).

2 Open checks
=============

The flow's timing of finding 2 waits for the flow. Finding 24 has no fix in the circuit yet.
Each is listed in signoff/pending, which CI prints, with the rows not yet built (power and the
flow's three rows) and the drawn core. The jitter row is met at every corner, but its largest
source, the varactor bias, has no share in the plan's budget of finding 7 and is not changed
yet.

The plan assigns band_overlap to the fault of two bank bits crossed. With the measured band
widths (316 to 345 MHz) and unit steps (up to 115 MHz), crossing bits 0 and 1 gives steps of
two units that still overlap by about 34 to 44 %, so band_overlap alone would not catch it.
This is an estimate from the vco_bands figures, not a run of the fault. The fault waits for
the drawn core and a band row that sees the band order.
