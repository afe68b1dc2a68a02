* ============================================================================
*  supplies_top.sp  small top level for the supply split
* ============================================================================

.subckt other a vdd vss
xinv a b vdd vss inv
.ends other

.subckt top in out vdd vss
* first stage
xone  in mid vdd vss
+     inv
xtwo  mid out vdd vss buf scale=2
xtank out vss tank
.ends top
