* ============================================================================
*  supplies_open.sp  top level cut off before its .ends
* ============================================================================

.subckt top in out vdd vss
xone  in mid vdd vss inv
