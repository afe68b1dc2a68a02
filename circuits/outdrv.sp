* ============================================================================
*  outdrv.sp  tapered inverter driver for the fabric clock
* ============================================================================

* Six stages at a taper of 2, because at ss_hot a stage with a fan-out of 3
* has edges near the 130 ps half period of the /2 clock and the chain then
* stretches or swallows pulses. Fingers are kept near 0.5 um, since the kit's
* model adds gate resistance that grows with finger width.
.subckt outdrv in clk_out vdd vss
xmp1 n1      in  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=2    $ 3 fF input
xmn1 n1      in  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 n2      n1  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=4    $ taper 2
xmn2 n2      n1  vss vss sg13_lv_nmos w=1u   l=0.13u ng=2
xmp3 n3      n2  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=8
xmn3 n3      n2  vss vss sg13_lv_nmos w=2u   l=0.13u ng=4
xmp4 n4      n3  vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=16
xmn4 n4      n3  vss vss sg13_lv_nmos w=4u   l=0.13u ng=8
xmp5 n5      n4  vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=32
xmn5 n5      n4  vss vss sg13_lv_nmos w=7.5u l=0.13u ng=15
xmp6 clk_out n5  vdd vdd sg13_lv_pmos w=34u  l=0.13u ng=68   $ edges under 40 ps into 100 fF at ss_hot
xmn6 clk_out n5  vss vss sg13_lv_nmos w=15u  l=0.13u ng=30
cw_n5      n5      vss 3f
cw_clk_out clk_out vss 5f
.ends outdrv
