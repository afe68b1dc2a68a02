# ============================================================================
#  synth.tcl  synthesis of pll_ctrl onto the SG13G2 standard cells
# ============================================================================

yosys -import

# The power bench maps to the typical library in its own run folder, so
# both can be given in the environment.
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set output  build/synth
if {[info exists ::env(SYNTH_LIBERTY)]} { set library $::env(SYNTH_LIBERTY) }
if {[info exists ::env(SYNTH_OUTPUT)]}  { set output  $::env(SYNTH_OUTPUT) }

# ----------------------------------------------------------------------------
#  Read and map
# ----------------------------------------------------------------------------

read_liberty -lib $library
read_slang {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top pll_ctrl
synth -top pll_ctrl -flatten
dfflibmap -liberty $library
abc -liberty $library
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

tee -o $output/stat.txt stat -liberty $library
write_verilog -noattr $output/pll_ctrl.v
