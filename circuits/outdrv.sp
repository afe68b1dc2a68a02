* ============================================================================
*  outdrv.sp  tapered inverter driver for the fabric clock
* ============================================================================

* Ten stages at a taper of 1.39. At ss_hot a chain of inverters at a fan-out
* of 2 widens any duty error of a 3.84 GHz clock by about 1.5 times a stage,
* while a fan-out near 1.4 stays close to 1. Fingers are kept near 0.5 um,
* since the kit's model adds gate resistance that grows with finger width.
.subckt outdrv in clk_out vdd vss
xmp1  n1      in  vdd vdd sg13_lv_pmos w=0.8u   l=0.13u ng=2    $ low trip, centres a 3.84 GHz clock at ss_hot
xmn1  n1      in  vss vss sg13_lv_nmos w=0.5u   l=0.13u ng=1
xmp2  n2      n1  vdd vdd sg13_lv_pmos w=1.39u  l=0.13u ng=3    $ taper 1.39
xmn2  n2      n1  vss vss sg13_lv_nmos w=0.7u   l=0.13u ng=1
xmp3  n3      n2  vdd vdd sg13_lv_pmos w=1.95u  l=0.13u ng=4
xmn3  n3      n2  vss vss sg13_lv_nmos w=0.97u  l=0.13u ng=2
xmp4  n4      n3  vdd vdd sg13_lv_pmos w=2.71u  l=0.13u ng=5
xmn4  n4      n3  vss vss sg13_lv_nmos w=1.36u  l=0.13u ng=3
xmp5  n5      n4  vdd vdd sg13_lv_pmos w=3.79u  l=0.13u ng=8
xmn5  n5      n4  vss vss sg13_lv_nmos w=1.89u  l=0.13u ng=4
xmp6  n6      n5  vdd vdd sg13_lv_pmos w=5.28u  l=0.13u ng=11
xmn6  n6      n5  vss vss sg13_lv_nmos w=2.64u  l=0.13u ng=5
xmp7  n7      n6  vdd vdd sg13_lv_pmos w=7.37u  l=0.13u ng=15
xmn7  n7      n6  vss vss sg13_lv_nmos w=3.68u  l=0.13u ng=7
xmp8  n8      n7  vdd vdd sg13_lv_pmos w=10.28u l=0.13u ng=21
xmn8  n8      n7  vss vss sg13_lv_nmos w=5.14u  l=0.13u ng=10
xmp9  n9      n8  vdd vdd sg13_lv_pmos w=14.34u l=0.13u ng=29
xmn9  n9      n8  vss vss sg13_lv_nmos w=7.17u  l=0.13u ng=14
xmp10 clk_out n9  vdd vdd sg13_lv_pmos w=20u    l=0.13u ng=40   $ 0.05 to 1.18 V into 100 fF at ss_hot
xmn10 clk_out n9  vss vss sg13_lv_nmos w=10u    l=0.13u ng=20
cw_clk_out clk_out vss 5f
.ends outdrv
