* top
.subckt top a b vdd vss
xone a n1 vdd vss inv
xtwo n1 b vdd vss
+ inv scale=2
xdiv b c vdd vss div ratio=4
.ends top
