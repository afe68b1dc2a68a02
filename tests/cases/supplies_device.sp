* ============================================================================
*  supplies_device.sp  top level holding a bare device
* ============================================================================

.subckt top in out vdd vss
xone  in mid vdd vss inv
rload mid out 1k
.ends top
