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
designed. A second reading of the plan added findings 9 to 13, and finding 14 came up in the
first closed loop. The table gives each
failing case, its severity, the fix or the reason for none, and the test or run that covers it
with its present status.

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
     - Icp 60 µA, R1 6 kΩ, C1 60 pF, C2 3 pF, R3 2 kΩ, C3 1 pF. The pump reference is vdd/2
       across ten rppd sections of R1's geometry, so Icp·R1 follows only the supply.
     - tests/test_loopcalc.py gives 2.63 MHz, 60.7 ° and 1.69 MHz unity gain on these values
       (passing). The bias bench gives Icp·R1 = 0.360, 0.342 and 0.379 V at tt, ss_hot and ff_cold, which is 0.30·vdd at each (recorded in doc/blocks.md). The model bench that checks
       every band at every corner is not built yet.
   * - 2
     - The count clock fvco/96 reaches 85 to 88 MHz at ff_cold, above the 80 MHz limit of
       synthesised logic.
     - high
     - The window clock is fvco/192 and only times windows; the logic counts its own clock.
     - Open. The logic, its bench and its flow are not built yet.
   * - 3
     - cal_fail judged on a rejected band's count sets cal_fail on a band that would lock.
     - high
     - Each step's count is latched with its code; codes 000 and 111 are judged on their own
       counts; a search not locked after 8 lock windows sets cal_fail.
     - Open. The logic and its bench are not built yet.
   * - 4
     - Search voltage and varactor curve off the window at ff_cold, and no room for drift.
     - high
     - Window vmid ± 0.225 V at every corner, AC-coupled varactors biased from a replica,
       window comparator that clears lock.
     - vco_bands prints every band at vmid and both window ends at every corner
       (met at every corner, schematic). The pump sweep over the window and the model cold starts are not
       built yet.
   * - 5
     - A transistor loop that settles to 5 ps needs over 30 minutes a corner.
     - high
     - The two-run form: a settling run with the behavioural oscillator and dividers, and a
       0.4 µs transistor run started in lock with a 30 ps reference step.
     - loop bench at every corner (lock rows met at every corner, schematic). The transistor run stops 11 reference
       cycles after the step, at 88 ns, and not at 0.4 µs, because the whole deck costs about
       10 CPU-seconds a nanosecond; the 0.4 µs record for the model's agreement waits for the
       model.
   * - 6
     - CI does not fit its time on 2 cores.
     - medium
     - CPU budgets per bench, faults aimed at short benches.
     - Each command bench prints its CPU time (about 200 s for vco_bands, 320 s for output and 3200 to 3400 s for loop a corner, so
       the loop bench alone is well over its 20-minute budget). CI took 39 minutes on 8 cores.
       A two-core CI run was not made, and would come close to the 120-minute limit.
   * - 7
     - Jitter shares do not follow from their sources.
     - medium
     - Budget re-split to 0.38 ps.
     - Open. The noise budget is not built yet.
   * - 8
     - Reset at /2 swaps the tap before the retimed gate closes, so a runt reaches clk_out.
     - medium
     - The post-divider applies div_sel through a latch that is open only while its retimed
       gate is closed.
     - output bench at every corner asserts reset at /2 and prints the narrowest clk_out
       pulse (0.818 of the half-period at ss_hot, met at every corner, schematic).
   * - 9
     - At a corner with low oscillator gain (490 MHz/V) the band width is 220 MHz, and the
       search can leave the target 117 MHz from mid-range, which puts vctrl outside the
       window with nothing left for drift.
     - high
     - Band width raised toward 340 MHz, band step cut to about 100 MHz, and ib_vco taken
       mostly from the supply-referenced rppd current, so the temperature drift of a band
       fell from over 100 MHz to about 10 MHz.
     - Project row band_reserve in vco_bands at every corner: W/2 − Δ/2 − 55 MHz less the
       drift from −40 to 125 °C must stay positive (64.5, 68.3 and 70.3 MHz at tt, ss_hot and ff_cold, schematic).
   * - 10
     - No bench sees clk_out, so a dead /2 or /8 output passes every row.
     - high
     - A transistor output bench at every corner.
     - Project rows output_pulse, output_count and output_swing of the output bench, which
       runs /2, /4 and /8 from a 7.68 GHz tank stand-in into 100 fF, through divide changes
       and a reset at /2 (met at every corner, schematic).
   * - 11
     - The keep rule of the search has the wrong sign. A faster band gives a lower count, so
       keeping a bit when the count is at least 190.4 moves the search away from the target,
       and reversing that comparison alone leaves the band up to 188 MHz above the target.
     - high
     - The rule is to keep the bit (a lower band) when the count is at most 192 plus half a
       band step, about 194. The planted logic fault becomes the opposite comparison.
     - Open. The logic and its bench are not built yet, and the rule stands in
       signoff/pending.
   * - 12
     - vco_bands without the first divider, which adds about 10 fF differential to the tank,
       reads every band about 80 MHz high.
     - high
     - vco_bands loads the tank with the biased first cml_div2 and its own load, the second
       stage, as in the product.
     - vco_bands at every corner (met at every corner, schematic). The extracted core does not exist yet.
   * - 13
     - out_of_window comes from continuous-time comparators and can change close to a
       clk_logic edge, so the lock, lost and state registers can see different values.
     - medium
     - out_of_window is treated as asynchronous and passes a two-flop synchroniser before
       the sequencer and the status register.
     - Open. The logic is not built yet, and the rule stands in signoff/pending.
   * - 14
     - The settling rows read the phase error from zero. The detector and pump settle the
       loop to their static offset (6.9 ps at tt), which the specification bounds on its own
       at 40 ps, so a reading from zero would hold every loop to a 5 ps static error and
       fail a loop that has settled.
     - medium
     - The loop bench measures the static offset open loop at the locked control voltage, on
       copies of the settling run's own detector path, and takes the settling figures from
       it. The offset and the loop's mean from zero are printed beside them.
     - loop bench at every corner (offset 7.2, 24.3 and −5.4 ps, settling figures 0.6, 1.3 and 0.6 ps at tt, ss_hot and
       ff_cold). The static offset over the whole window
       and over mismatch waits for the pump bench.

2 Open checks
=============

Findings 2, 3, 7, 11 and 13 wait for parts that are not built yet (the logic, its flow, the
model and the noise budget). Each is listed in signoff/pending, which CI prints. Finding 6
stays open because the loop bench takes about 55 CPU-minutes a corner against its budget of
20.

The fault that the plan assigns to bandwidth_low (R1 entered ten times too large) moves the
bandwidth up, not down, in the loop-analysis code (2.63 to 5.32 MHz, margin 60.7 to 9.1 °),
so it will be caught by bandwidth_high and phase_margin once the model bench exists.

The plan also assigns band_overlap to the fault of two bank bits crossed. With the measured
band widths (316 to 345 MHz) and unit steps (up to 115 MHz), crossing bits 0 and 1 gives
steps of two units that still overlap by about 34 to 44 %, so band_overlap alone would not
catch it. This is an estimate from the vco_bands figures, not a run of the fault. The fault
is listed in signoff/pending until a figure that sees the band order exists.
