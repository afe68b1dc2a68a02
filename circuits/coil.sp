* ============================================================================
*  coil.sp  differential pi model of the tank inductor
* ============================================================================

.subckt coil tank_p tank_n vss

* series branch, Q of 11 at 7.5 GHz; 0.791 nH centres the bands of the extracted core
ls     tank_p mid    0.791n
rs     mid    tank_n 3.25

* oxide and substrate, each port
cox_p  tank_p sub_p  10f
rsub_p sub_p  vss    400
cox_n  tank_n sub_n  10f
rsub_n sub_n  vss    400
.ends coil
