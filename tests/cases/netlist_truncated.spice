* tspc_div2 whose pull-down line is cut short after its nodes
.subckt tspc_div2 ck out vdd vss
xmp out ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn out ck vss
.ends tspc_div2
