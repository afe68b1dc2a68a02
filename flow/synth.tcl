# ============================================================================
#  synth.tcl  synthesis of pll_ctrl onto the SG13G2 standard cells
# ============================================================================

yosys -import

set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set output  build/synth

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
