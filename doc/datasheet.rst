.. ============================================================================
..  datasheet.rst  datasheet of the namlc PLL
.. ============================================================================

==================
namlc datasheet
==================

1 Design
========

namlc is an integer-N LC charge-pump PLL on IHP SG13G2 at 1.2 V, delivered as hard IP with its
sequencer, registers and a behavioural model. It multiplies a 305 to 320 MHz reference by 24
into an LC oscillator at 7.32 to 7.68 GHz and gives the fabric clock at the oscillator divided
by 2, 4 or 8 (3.66 to 3.84, 1.83 to 1.92 or 0.915 to 0.96 GHz) into 100 fF, with a lock flag.

The oscillator is a complementary cross-coupled NMOS and PMOS pair with a tail source. Its band
is set by a three-bit bank of cap_cmim units, each in series with a switch, and its control
voltage tunes inversion-mode PMOS varactors that are AC-coupled to the tank and biased from a
replica device through a 100 kΩ and 20 pF low-pass. The varactors, pairs and bank switches
are simulated on the kit's RF transistor form, and their finger widths keep it within about
50 MHz of the quasi-static form at the top of the range. The filter's third-pole capacitor
sits in the core beside the varactors as their bypass. The coil is a differential pi model
with a Q of 11 at 7.5 GHz and stays outside the drawn core. The detector is built of precharged dynamic flip-flops and drives a
wide-swing cascode pump with a three-bit current trim into an on-chip third-order passive
filter. Two CML divide-by-2 stages and a TSPC divide-by-6 close the loop. The output path taps
the CML stages, adds a TSPC divide-by-2 for /8 and ends in a tapered inverter driver. The pump,
the CML stages and the converters take their currents from vdd/2 across rppd, so Icp·R1 and every
CML swing follow only the supply and a resistor ratio, and a beta multiplier with start-up biases
the rest. Every analog block is a hand-written SPICE
subcircuit on the kit's devices.

The control logic (pll_ctrl) is synthesised SystemVerilog clocked at a quarter of the
reference. After reset it holds the control voltage at mid-range, finds the band by a binary
search of counts, closes the loop and reports lock. It also detects loss of lock, watches the
reference and holds the registers.

The signal paths are shown below. Blocks in capitals are transistor circuits in circuits/.

.. code-block:: text

    reference   ref_in ─► REFBUF ─► PFD ─► CHARGEPUMP ─► LOOPFILTER ─► vctrl ─► VCO_CORE ═ COIL
    feedback    VCO_CORE ─► CML_DIV2 (/2) ─► CML_DIV2 (/4) ─► CML2CMOS ─► TSPC_DIV6 ─► PFD
    output      /2 and /4 taps ─► OUTMUX ─► CML2CMOS ─► POSTDIV (+ TSPC_DIV2 for /8) ─► OUTDRV ─► clk_out
    logic clock REFBUF ─► TSPC_DIV4 ─► clk_logic (reference/4)
    window      TSPC_DIV6 ─► TSPC_DIV4 ─► TSPC_DIV2 ─► clk_window (fvco/192)
    window cmp  vctrl ─► VCTRL_WINDOW ─► out_of_window ─► two-flop synchroniser ─► logic
    logic       pll_ctrl: sequencer, window counter, reference watchdog, registers, serial port
                ─► band[2:0], trim[2:0], hold, cp_en, div_sel[1:0], out_en, lock
    bias        BIAS (beta multiplier with start-up, pump and CML references vdd/2 over rppd, vmid) ─► every block

2 Ports
=======

The pins of the IP are listed below. The logic's pins other than the SPI inputs are in the
logic clock domain (clk_logic, the reference divided by 4).

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - Reference, 305 to 320 MHz, full swing with real edges from a 50 Ω source
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released synchronously in each clock
       domain
   * - spi_sck, spi_csn, spi_mosi
     - in
     - Register port, SPI mode 0 at up to 8 MHz, oversampled by clk_logic
   * - spi_miso
     - out
     - Register port read data
   * - clk_out
     - out
     - Fabric clock, the oscillator divided by 2, 4 or 8, rated into 100 fF
   * - lock
     - out
     - Lock flag
   * - vdd
     - supply
     - 1.2 V ± 5 %
   * - vss
     - ground
     -

The analog core (pll_core) and the logic (pll_ctrl) are joined inside the IP by the nets
below. vctrl and fb_ck are brought out of pll_core for the testbenches only.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Net
     - From, to
     - Function
   * - clk_logic
     - core to logic
     - Reference divided by 4, 76.25 to 80 MHz
   * - clk_window
     - core to logic
     - Oscillator divided by 192, times the logic's count windows
   * - out_of_window
     - core to logic
     - vctrl outside its window about vmid, from continuous-time comparators
   * - band[2:0]
     - logic to core
     - Bank code, band 0 is the highest
   * - trim[2:0]
     - logic to core
     - Pump current, 30 µA plus 10 µA a code step
   * - hold, holdb
     - logic to core
     - Ties C1 and vctrl to vmid during settle and search
   * - cp_en
     - logic to core
     - Enables the pump
   * - div_sel[1:0], out_en
     - logic to core
     - Output divide and enable of the post-divider

3 Registers
===========

The registers are reached through the SPI port with 16-bit frames, most significant bit first:
a read bit (1 for a read), three address bits, four reserved bits and eight data bits. A write
takes effect on the last rising edge of spi_sck in its frame. In a read frame the register is captured after the
eighth bit, and its data leave on spi_miso, most significant first, on the falling edges of
spi_sck. Addresses 4 to 7 read as 0 and ignore writes.

The register map is given below. Every field resets to the value shown.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 12 48

   * - Address
     - Field (bits)
     - Access
     - Reset
     - Meaning
   * - 0
     - override_en [0]
     - read, write
     - 0
     - Skip the search and use override_band
   * - 0
     - override_band [3:1]
     - read, write
     - 000
     - Band used when override_en is set
   * - 0
     - div_sel [5:4]
     - read, write
     - 01
     - Output divide: 00 for /2, 01 for /4, 10 or 11 for /8
   * - 0
     - auto_relock [6]
     - read, write
     - 0
     - Start a new search after a loss of lock
   * - 0
     - restart [7]
     - write
     - 0
     - Restart the sequence from settle, clears itself and reads as 0
   * - 1
     - trim [2:0]
     - read, write
     - 011
     - Pump current, 30 µA plus 10 µA a step (60 µA at reset)
   * - 2
     - lock [0]
     - read
     - 0
     - Locked, and the reference watchdog has not expired
   * - 2
     - lost [1]
     - read, clears on read
     - 0
     - Lock was lost since the last read. A loss in the cycle of the read is kept for the
       next read.
   * - 2
     - cal_fail [2]
     - read
     - 0
     - No band reaches the reference, or acquisition did not lock
   * - 2
     - search_done [3]
     - read
     - 0
     - The search has ended or was skipped
   * - 2
     - band [6:4]
     - read
     - 100
     - Band in use
   * - 2
     - out_of_window [7]
     - read
     - 0
     - Synchronised window comparator output
   * - 3
     - count [7:0]
     - read
     - 0
     - Last search or lock window count

4 Operating sequence
====================

After reset the sequencer passes through the states below. Logic cycles last 12.5 to 13.1 ns
and window cycles 22.8 to 28.2 ns over the reference range.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - State
     - Action
     - Length
   * - settle
     - Bias and oscillator start, hold set, pump off, band 4
     - 48 logic cycles
   * - search
     - Three steps, most significant bit first, each with 8 logic cycles for the band to
       settle and a window of 96 window cycles in which the logic counts its own clock
       (target 192)
     - 3 × 2.6 µs
   * - acquire
     - hold released, pump on
     - until lock, at most 8 lock windows
   * - locked
     - lock asserted after 4 lock windows of 64 window cycles whose counts lie within 128 ± 1
     -
   * - lost
     - lock cleared, lost set, loop still closed
     - until 4 good lock windows, or a new search with auto_relock

**Reset and settle.** While rst_n is low every register holds its reset value, hold is set,
the pump is off, band 4 is selected and out_en is low. After release the bias and the
oscillator start, C1 and vctrl are held at vmid, and out_en rises with the reset divide (/4)
a few logic cycles after release.

**Band search.** With the control voltage held at vmid, each step sets one bit of the band code
(a lower band) and counts the logic clock over a window timed by the oscillator, so a faster
band gives a lower count. The bit is kept when the count is at most 193, which is the target
192 plus about half a band step. The last two codes are then compared on their own counts, and
the one nearer the target is chosen. The search ends within about 8 µs, and search_done is set.

**Acquire and lock.** hold is released and the pump is enabled. Lock is asserted after four
consecutive lock windows whose counts lie within 128 ± 1 while vctrl stays inside its window.
The specification's lock time, from release of reset to within 5 ps, band search included, is
at most 15 µs. Lock is flagged four lock windows, about 6.6 µs (2048 reference cycles), after
the loop first holds its count, so the flag rises after the specification's lock time, and a
time-out on the flag must allow for those four windows.

**Loss of lock and auto_relock.** Lock is cleared after one lock window outside 128 ± 2, while
the synchronised out_of_window is set, or when the reference stops. A watchdog in the window
clock domain clears lock when the logic clock's heartbeat is missing for 16 window cycles, and
a stopped oscillator ends the count windows at full scale. Each loss sets the sticky lost bit.
With auto_relock set, the sequencer returns to settle and searches again. Without it the loop
stays closed on the same band, and lock returns after four good lock windows in a row.

**cal_fail.** Codes 001 to 110 lie between a kept and a rejected count and need no range check.
Code 111 is judged on its own count and code 000 on band 1's count. cal_fail is set when the
target lies more than half a band width beyond the last band, or when acquisition has not
locked 8 lock windows after it started. With cal_fail set, lock stays low. A restart clears
it.

**Band override.** With override_en set, settle leads directly to acquire on override_band,
and search_done is set without a search. Writing restart with the new fields applies them.

**Output divide changes.** A write of a new div_sel clears out_en, changes div_sel to the
post-divider 4 logic cycles later and sets out_en after 4 more. The post-divider applies
div_sel only while its retimed gate is closed, so no sequence of out_en and div_sel, reset
included, cuts a pulse on clk_out.

5 Specification rows
====================

.. include:: datasheet/run.rst

The source column says whether a figure comes from the model, the schematic or the extracted
layout. The oscillator core is drawn, and every bench that holds it simulates its extracted
netlist (capacitance only), with the coil as a pi model beside it. The other blocks are
simulated from their schematics with estimated wire loads. The model is the behavioural loop,
with a Verilog-A oscillator per band and XSPICE logic and dividers, fitted at each corner to
the blocks measured at that corner. signoff's own table calls every row of the namlc
configuration "met on the schematic", although the core in those benches is its extracted
netlist. Rows marked as project rows are the project's own additions to the specification.

.. include:: datasheet/specification.rst

The following was not run, or not in the form that the row's name suggests:

- The closed loop on transistors runs in the specification's two-run form. The settling run
  uses the model's oscillator and dividers with the schematic detector, pump, filter and bias,
  and the transistor run is the whole deck with the extracted core, started in lock, for ten
  reference cycles after a 30 ps step. A transistor run from a cold start was not made.
- Every oscillator bench simulates the core's varactors, pairs and bank switches on the kit's
  RF transistor form (rfmode=1). The quasi-static form of the same extracted core is run only
  by ``make crossings`` (section 13), on the band benches at all seven corners.
- The jitter and the phase noise are estimates from simulated sensitivities and device noise,
  because ngspice's devices are silent in transient. The dividers' noise is not estimated.
- The loop and power benches were not run at the crossings of section 13.
- The tables of this section are those of the run on edec851, before the charge pump was
  drawn. Section 15 gives the loop bench's figures on the design as it stands, at all four
  corners.
- Mismatch is simulated in the pump bench alone, with ten fixed-seed samples a corner.
- Power is given at tt alone, as the specification states it.
- The CI time was measured on 8 cores only (2547 s and 304.1 CPU-minutes on edec851, the run
  of these tables, over the budget of 190, section 15). A two-core run was not made on this
  design.
- The blocks other than the core are not drawn, and wire resistance is not extracted.

6 Oscillator
============

The tuning curves below show each band's frequency against vctrl at tt, with the target range
and the window comparator's trip points. They are drawn by ``make tuning`` from the vco_bands
bench at tt on the extracted core, whose run reads every band at the two trip points and at
vmid, so each curve holds three points.

.. figure:: plots/tuning_curves.png
   :alt: oscillator frequency against vctrl, one curve per band

   Tuning curves, vco_bands bench at tt, extracted core (``make tuning``).

.. include:: datasheet/oscillator.rst

The figure of merit is −L(Δf) + 10·log((f0/Δf)²/P) with P in mW. It is an estimate on the
kit's RF transistor form, as is every phase-noise figure here. The varactor bias is read at
the mean of the two varactor gates, so the gate resistors' own noise is part of it.

7 Loop
======

The loop is type II and third order. The pump current at the reset trim is 60 µA, R1 and C1
set the zero and C2, R3 and C3 the higher poles. Bandwidth is the −3 dB frequency of the
closed-loop transfer from reference phase to output phase, and phase margin is read at the
open-loop unity-gain frequency.

.. include:: datasheet/loop.rst

The lock transient below is drawn by ``make lock`` from the loop bench at tt. The upper panels
show the settling run's phase error, with the 5 ps band about the detector and pump's static
offset, and its control voltage. The lower panel shows the answer of vctrl to the 30 ps
reference step in the transistor run and in the model's run of the same step.

.. figure:: plots/lock_transient.png
   :alt: settling run phase error and vctrl, and the step response of transistors and model

   Lock transient, loop bench at tt: settling run (model oscillator and dividers, schematic
   detector, pump, filter and bias) and transistor run (schematic blocks, extracted core)
   against the model (``make lock`` on a fresh clone of edec851).

8 Noise
=======

The noise budget of the model bench takes the oscillator's impulse sensitivity from 20 charge
kicks in one transient of the extracted core, the device noise from .noise at eight bias points
of each band's cycle, and the pump, filter and reference buffer from .noise at the locked bias.
The reference follows an assumed phase-noise table (−122, −135, −148 and −152 dBc/Hz at 10 kHz,
100 kHz, 1 MHz and 10 MHz at 312.5 MHz). The budget shapes each source by the model's closed
loop at every band and integrates from 10 kHz to 100 MHz.

.. include:: datasheet/noise.rst

The phase noise of the worst band at tt is shown below by source, closed loop and
free-running. It is drawn by ``make noise`` from the model bench at tt.

.. figure:: plots/phase_noise.png
   :alt: phase noise by source, closed loop and free-running

   Phase noise by source, model bench at tt, estimate from sensitivities and device noise on
   the extracted core (``make noise``).

9 Power
=======

.. include:: datasheet/power.rst

10 Drawn blocks
===============

The oscillator core (pairs, tail, varactors with their coupling capacitors, bank, the C3
bypass on vctrl and the varactor bias with its filter) is drawn by layout/vco_core.py from the
kit's parameterised cells. It is checked with the kit's DRC and LVS decks and extracted for
capacitance only. The coil stays a pi model outside the drawn cell. Each C3 plate lies right
under its varactor bank. Below them are the replica column with its sink and the bent 100 kΩ
filter resistor, and at the foot of the cell the 20 pF hold capacitor in three plates, since
one MIM may not exceed 5625 µm².

.. include:: datasheet/core.rst

The layout below is drawn by ``make layout-plot`` from the layout script.

.. figure:: plots/vco_core_layout.png
   :alt: layout of the oscillator core

   Layout of the oscillator core (``make layout-plot``).

The charge pump is drawn by layout/chargepump.py in rows of devices, with sources below and
drains above, each row under a Metal3 channel of its own and the nets that join rows on Metal4
trunks at the left, under the three MIM capacitors. Every row runs to the right edge, where
every pin lies, facing the loop filter, and cp_out and the follower's nodes have trunks there. The up and down mirror units stand in two rows each, the
second row the first reversed, so that every segment and its reference share one centroid, with
a dummy at both ends. The cascodes and switches lie in the row beside their mirrors. The dummy
node's two followers have three rows at the top: the PMOS devices in the vdd well, the PMOS input
pair in a well of its own tied to its tail, and the NMOS devices. The pump alone is held to pump_mismatch by
signoff/chargepump.toml, on its extraction, and the same figure is held with ten samples at
every signoff corner by the project row pump_mismatch_corners.

.. figure:: plots/chargepump_layout.png
   :alt: layout of the charge pump

   Layout of the charge pump (``make layout-plot``).

11 Faults and what caught them
==============================

Four faults, each a slip that a designer could make, are planted in copies of the project in
every run: two in the circuits, one in the logic and one in the layout.

.. include:: datasheet/faults.rst

12 Design review
================

The plan was reviewed before design work, and the findings of that review, of the first closed
loop and of the benches that followed are kept with their failing case, severity, fix and
covering run in doc/design_review.rst. Most findings were fixed in the plan or the circuits and
are covered by a row or a test. The varactor's loss on the kit's RF model (finding 26) is
fixed by a short-channel varactor. The review of the built design made ss_cold a signoff
corner and fixed the CML bias (R1), the detector's offset and the pump bench at ss_cold (R9),
the settling run's lock point at ss_cold (R11), the bias bench's hold load (R14) and the make
targets on a fresh clone (R8). Open or accepted are the band plan on the RF model (finding 32),
the coverage at ss devices, 125 °C and the passives' best case (finding 35), model_agreement at
ss_cold (R11), the varactor bias as the largest jitter source (finding 30) and the logic's
power above its budget (finding 31). The open rows and weak spots are listed in section 15.

13 Crossings
============

Each block's shortest bench is run once outside CI (``make crossings``) at three crossings of
the specification's ranges: ff devices at 125 °C and 1.14 V with the passives' best case
(ff_hot), and ss and ff devices against the passives' opposite case (ss_bcs, ff_wcs). ss
devices at −40 °C and 1.14 V is a signoff corner (ss_cold). The same run takes the band
benches on the quasi-static form of the core at all seven corners. The record with every
figure and the commit of each run is doc/crossings.md, from the run on d3a1b7a. Every row is
met and every block bench passes at every crossing.

The cover margins of that run, the distance of each end of the coverage beyond 7.32 and
7.68 GHz, are at least 85 MHz at both ends on both forms. The least are at the high end on
the RF form at ff_wcs (85 MHz) and at the low end on the quasi-static form at ss_bcs (85 MHz).
The RF form at the four signoff corners is in section 5.

14 Logic flow
=============

The logic is synthesised by Yosys to the kit's standard cells (``make synth``). The flow bench
runs the RTL through the kit's stock OpenROAD flow (flow/config.mk, flow/constraints.sdc) with
clk_logic at 12.5 ns and clk_window at 20 ns in asynchronous groups. The SPI pins,
out_of_window and rst_n are asynchronous inputs bounded to the first stage of their
synchronisers, and the SPI port has no clock of its own because clk_logic oversamples it.
After routing, OpenSTA loads the slow and the fast corner one at a time with a 5 % derate,
early and late, on the routed netlist and the flow's parasitics (one extraction at nominal,
used at both corners). Its figures (flow.setup_slack_ns, flow.hold_slack_ns and
flow.route_violations) are rows of section 5, and the routed logic's power is given in
section 9.

.. include:: datasheet/flow.rst

15 Open items
=============

The open items of the design as it stands are those of the project's pending list
(signoff/pending, which CI prints). Figures named e8e8142 come from CI on a clean clone of that
commit, schematic blocks with the extracted core and pump.

- ``model_agreement``: 6.0, 104.8, 3.8 and 13.2 % at tt, ss_hot, ff_cold and ss_cold against
  20, missed at ss_hot, where the transistor's vctrl peaks at 1.12 mV against the model's
  2.30 mV (loop bench, signoff sim on this design with its train started one period after the
  first regular feedback period; doc/notes/loop-start-divider-first-period.md). On the core
  before its substrate-tie columns, with the train started on the first feedback edge, ss_hot
  read 1.77 mV and 34.7 %.
- The loop bench's transistor run is locked at all four corners in that run (baseline +0.91,
  +0.08, −0.88 and +0.32 MHz, phase drift 2.78, 2.74, 0.79 and 4.83 ps against 5 at tt,
  ss_hot, ff_cold and ss_cold), so lock_corners, lock_count, lock_sign and lock_start_error
  have figures at ss_cold too; ss_cold's drift leaves 0.17 ps to the bench's lock test.
- ``ci_cpu_budget``: the benches took 199.0 CPU-minutes against 190 in CI on 71fa14f,
  181.3 on 5d5c869, 226.5 on 710c3e6 and 230.5 on c74befd, each with nothing else on the machine, and 317.0 on
  e8e8142; no two-core run was made.
- The weak spots ``output_pulse_ss_cold``, ``hold_settling_ss_cold``, ``pump_ff_hot_margin``,
  ``varactor_q_margin``, ``osc_fom_ff_cold``, ``static_phase_margin`` (26.1, 21.4, 28.1 and
  27.4 ps at tt, ss_hot, ff_cold and ss_cold against 40 on e8e8142) and
  ``postdiv_hold_setup``, and the tool item ``rppd_body_extraction``.

``pump_dummy_node_idle`` is not among them: in the drawn pump, weak-inversion followers hold the
dummy node within 9.0, 10.4, 7.4 and 4.2 mV of cp_out at tt, ss_hot, ff_cold and ss_cold,
against the 15 mV of the project row dummy_offset (dummy-node bench, e8e8142).

The table below was generated with the tables of section 5 and gives the pending list as it
stood at the run on edec851, with the reasons of that run. It still holds
``pump_dummy_node_idle`` and not the four lock rows; the list above is the one that holds.

.. include:: datasheet/pending.rst
