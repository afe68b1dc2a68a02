# ============================================================================
#  constraints.sdc  timing constraints of pll_ctrl
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
#  Clocks
# ----------------------------------------------------------------------------

# clk_logic is the reference over 4 (80 MHz at the fastest reference).
# clk_window is the oscillator over 192, at most 40 MHz, timed at 50 MHz.
create_clock -name clk_logic  -period 12.5 [get_ports clk_logic]
create_clock -name clk_window -period 20.0 [get_ports clk_window]

# Every crossing between the two passes a two-flop synchroniser, except the
# watchdog's direct clear of lock, which is asynchronous on purpose.
set_clock_groups -name crossing -asynchronous \
    -group [get_clocks clk_logic] -group [get_clocks clk_window]

# ----------------------------------------------------------------------------
#  Derates, drive and load
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
#  Asynchronous inputs
# ----------------------------------------------------------------------------

# The register port has no clock of its own: clk_logic oversamples its pins
# through two-flop synchronisers, as it does the comparator flag and the
# reset. The zero delay on clk_logic only starts their paths, and the bound
# below replaces the clock's check.
set asynchronous [get_ports {spi_sck spi_csn spi_mosi out_of_window rst_n}]
set_input_delay 0.0 -clock clk_logic $asynchronous

# rst_n clears the window domain's reset synchroniser too, and a delay on
# clk_window keeps that path bounded across the clock groups.
set_input_delay 0.0 -clock clk_window -add_delay [get_ports rst_n]

# Each input reaches only the first stage of its synchroniser (for rst_n,
# the clears of both reset synchronisers). The bound keeps that wire short.
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous

# A hold check on an asynchronous input has no meaning.
set_false_path -hold -from $asynchronous

# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------

set outputs [get_ports {band[*] trim[*] hold cp_en div_sel[*] out_en lock spi_miso}]
set_output_delay {*}[at_mean_arrival clk_logic] -max 2.5 $outputs
set_output_delay {*}[at_mean_arrival clk_logic] -min 0.0 $outputs
