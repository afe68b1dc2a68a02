* ============================================================================
*  vco_core_flat.spice  hand-written flat core, devices renumbered by finger
* ============================================================================

* Written in the manner of a flat extraction: devices renamed and split,
* pins in either order, coupling capacitors to other nets, continuation lines
* and upper case. Only the varactors and bank unit 0 are present.

.subckt vco_core vctrl vmid band0 band1 band2 ib tank_p tank_n vdd vss
X0 VCTRL GATE_P VCTRL VCTRL sg13_lv_pmos w=2u l=0.5u ng=1
X1 vctrl gate_p vctrl vctrl sg13_lv_pmos
+ w=2u l=0.5u ng=1 rfmode=0
X2 vctrl gate_p vctrl vctrl sg13_lv_pmos w = 62u l=0.5u ng=31
X3 vctrl gate_n vctrl vctrl sg13_lv_pmos w=66u l=0.5u ng=33
X4 vbias vbias vmid vmid sg13_lv_pmos w=1u l=0.5u ng=1
X5 gate_p tank_p cap_cmim w=19u l=19u
X6 tank_n gate_n cap_cmim w=19u l=19u
X7 vbias gate_p vss rppd w=0.5u l=6u b=0
X8 gate_n vbias vss rppd w=0.5u l=6u b=0
X9 tank_p bank0_p cap_cmim w=7u l=3.6u
X10 tank_n bank0_n cap_cmim w=7u l=3.6u
X11 bank0_p sw0 bank0_n vss sg13_lv_nmos w=30u l=0.13u ng=15
X12 bank0_n sw0 bank0_p vss sg13_lv_nmos w=30u l=0.13u ng=15  $ drains the other way
X13 bank0_p bandb0 vss rppd w=0.5u l=40u b=0
X14 bandb0 bank0_n vss rppd w=0.5u l=40u b=0
C0 gate_p vss 2.1f
C1 gate_n vss 2.2f
C2 gate_p bank0_p 0.05f
C3 tank_p vss 9.3f
.ends vco_core
