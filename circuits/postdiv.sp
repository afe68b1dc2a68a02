* ============================================================================
*  postdiv.sp  output divide select and glitch-free clock gate
* ============================================================================

* ----------------------------------------------------------------------------
*  Gates
* ----------------------------------------------------------------------------

.subckt postdiv_inv a y vdd vss wn=0.5u wp=1u ngn=1 ngp=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends postdiv_inv

.subckt postdiv_nand2 a b y vdd vss wn=1u wp=0.9u ng=1
xmpa y  a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xmpb y  b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xmna y  a n1  vss sg13_lv_nmos w={wn} l=0.13u ng={ng}            $ stacked, twice the inverter width
xmnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends postdiv_nand2

.subckt postdiv_nand3 a b c y vdd vss
xmpa y  a vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xmpb y  b vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xmpc y  c vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xmna y  a n1  vss sg13_lv_nmos w=1u   l=0.13u
xmnb n1 b n2  vss sg13_lv_nmos w=1u   l=0.13u
xmnc n2 c vss vss sg13_lv_nmos w=1u   l=0.13u
.ends postdiv_nand3

.subckt postdiv_nor2 a b y vdd vss
xmpa n1 a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=2               $ stacked, twice the inverter width
xmpb y  b n1  vdd sg13_lv_pmos w=2u   l=0.13u ng=2
xmna y  a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnb y  b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends postdiv_nor2

* y = not (a xor b), from both polarities of each input
.subckt postdiv_xnor2 a ab b bb y vdd vss
xmp1 n1 a  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmp2 y  b  n1  vdd sg13_lv_pmos w=1u   l=0.13u
xmp3 n2 ab vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmp4 y  bb n2  vdd sg13_lv_pmos w=1u   l=0.13u
xmn1 y  a  n3  vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 n3 bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn3 y  ab n4  vss sg13_lv_nmos w=0.5u l=0.13u
xmn4 n4 b  vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends postdiv_xnor2

* transmission gate, on while g is high
.subckt postdiv_tg a y g gb vdd vss
xmn a g  y vss sg13_lv_nmos w=0.5u l=0.13u
xmp a gb y vdd sg13_lv_pmos w=1u   l=0.13u
.ends postdiv_tg

* ----------------------------------------------------------------------------
*  Latch, transparent while g is high, q follows d
* ----------------------------------------------------------------------------

.subckt postdiv_latch d g gb q qb vdd vss
xtin  d   s   g  gb vdd vss postdiv_tg
xinv  s   qb  vdd vss postdiv_inv
xout  qb  q   vdd vss postdiv_inv
xfb   qb  f   vdd vss postdiv_inv wn=0.3u wp=0.3u               $ weak keeper
xtfb  f   s   gb g  vdd vss postdiv_tg
.ends postdiv_latch

* ----------------------------------------------------------------------------
*  Latch that keeps only a low q, transparent while g is high
* ----------------------------------------------------------------------------

* A held high rests on the charge of s and drains through the leak device,
* so that a latch left without a clock, as at power-up, settles low.
.subckt postdiv_latch_low d g gb q qb lkn vdd vss
xtin  d   s   g  gb vdd vss postdiv_tg
xinv  s   qb  vdd vss postdiv_inv
xout  qb  q   vdd vss postdiv_inv
xmk1  s   qb  n1  vss sg13_lv_nmos w=0.3u  l=0.13u                  $ weak keeper, low level only
xmk2  n1  gb  vss vss sg13_lv_nmos w=0.3u  l=0.13u
xmlk  s   lkn vss vss sg13_lv_nmos w=0.15u l=1u                     $ one leak unit, about 50 nA
.ends postdiv_latch_low

* ----------------------------------------------------------------------------
*  Flip-flop, master-slave, on the rising edge of ck
* ----------------------------------------------------------------------------

.subckt postdiv_dff d ck q lkn vdd vss
xckb  ck  ckb vdd vss postdiv_inv
xcki  ckb cki vdd vss postdiv_inv
xmst  d   ckb cki m  mb lkn vdd vss postdiv_latch_low
xslv  m   cki ckb q  qb lkn vdd vss postdiv_latch_low
.ends postdiv_dff

* ----------------------------------------------------------------------------
*  Clocked-inverter latches, y = not d while en is high, held while en is low
* ----------------------------------------------------------------------------

* The closed level of the gate is kept always, the open level only while d
* still asks for it. Otherwise the open level rests on the charge of y and
* leaks away, so a latch without a clock, as at power-up, settles closed.
.subckt postdiv_c2mos_low d en enb y lkn vdd vss wn=1u wp=1u ngp=1
xmp1 n1 d   vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}            $ clock devices next to y for speed
xmp2 y  enb n1  vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmn2 y  en  n2  vss sg13_lv_nmos w={wn} l=0.13u
xmn1 n2 d   vss vss sg13_lv_nmos w={wn} l=0.13u
xinv y  yb  vdd vss postdiv_inv
xmp5 n5 d   vdd vdd sg13_lv_pmos w=0.3u l=0.13u                     $ high kept while d is low
xmp3 n3 yb  n5  vdd sg13_lv_pmos w=0.3u l=0.26u                     $ weak keeper, fast to follow y
xmp4 y  en  n3  vdd sg13_lv_pmos w=0.3u l=0.13u
xmn4 y  enb n4  vss sg13_lv_nmos w=0.3u l=0.13u
xmn3 n4 yb  vss vss sg13_lv_nmos w=0.3u l=0.26u
xmlk y  lkn vss vss sg13_lv_nmos w=0.3u l=1u                        $ two leak units, about 0.1 uA
.ends postdiv_c2mos_low

.subckt postdiv_c2mos_high d en enb y lkp vdd vss wn=1u wp=1u ngp=1 wk=0.3u
xmp1 n1 d   vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmp2 y  enb n1  vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmn2 y  en  n2  vss sg13_lv_nmos w={wn} l=0.13u
xmn1 n2 d   vss vss sg13_lv_nmos w={wn} l=0.13u
xinv y  yb  vdd vss postdiv_inv
xmp3 n3 yb  vdd vdd sg13_lv_pmos w={wk} l=0.26u
xmp4 y  en  n3  vdd sg13_lv_pmos w={wk} l=0.13u
xmn4 y  enb n4  vss sg13_lv_nmos w={wk} l=0.13u
xmn3 n4 yb  n6  vss sg13_lv_nmos w={wk} l=0.26u
xmn5 n6 d   vss vss sg13_lv_nmos w={wk} l=0.13u                     $ low kept while d is high
xmlk y  lkp vdd vdd sg13_lv_pmos w=0.3u l=1u                        $ two leak units, about 0.1 uA
.ends postdiv_c2mos_high

* ----------------------------------------------------------------------------
*  Post-divider
* ----------------------------------------------------------------------------

.subckt postdiv ck ck8 div_sel0 div_sel1 out_en out sel_tap vdd vss

* requested setting
xreq_t   div_sel0 div_sel1 tap_req vdd vss postdiv_nor2
xreq_8b  div_sel1 s8_reqb  vdd vss postdiv_inv
xreq_8   s8_reqb  s8_req   vdd vss postdiv_inv

* select latch, open only while the gate is held closed
xopen    run  gate  open  vdd vss postdiv_nor2
xopeni   open openb vdd vss postdiv_inv
xlat_t   tap_req open openb tap tapb vdd vss postdiv_latch
xlat_8   s8_req  open openb s8  s8b  vdd vss postdiv_latch
xtap     tapb sel_tap vdd vss postdiv_inv wn=1u wp=2u ngp=2        $ drives the outmux steering

* enable only while the latched setting matches the request
xreq_tb  tap_req tap_reqb vdd vss postdiv_inv
xcmp_t   tap tapb tap_req tap_reqb match_t vdd vss postdiv_xnor2
xcmp_8   s8  s8b  s8_req  s8_reqb  match_8 vdd vss postdiv_xnor2
xreqn    out_en match_t match_8 reqb vdd vss postdiv_nand3
xreqi    reqb req vdd vss postdiv_inv

* clock select
xsel_ck  ck   s8b   ck_g  vdd vss postdiv_nand2 wn=4u wp=3.8u ng=4    $ fan-out of 3, PMOS set for the converter's ck at ss_hot and ss_cold
xsel_ck8 ck8  s8    ck8_g vdd vss postdiv_nand2 wn=4u wp=3.6u ng=4
xsel     ck_g ck8_g ckx   vdd vss postdiv_nand2 wn=3u wp=2.7u ng=3    $ pass gate and outdrv only

* The latches get their own copy of the selected clock, so that their 40 fF
* does not slow the edges of the clock that reaches clk_out.
xselc    ck_g ck8_g ckc   vdd vss postdiv_nand2 wn=4u wp=3.6u ng=4

* Leak bias. The open states of the flops and of the gate latches are
* drained by units of 0.15/1 um mirrored from here, so that only the closed
* state survives without a clock.
xmlr_p   lkn   vss   vdd  vdd sg13_lv_pmos w=0.15u l=10u                  $ 0.3 to 0.9 uA over the corners
xmlr_n   lkn   lkn   vss  vss sg13_lv_nmos w=1.5u  l=1u                   $ ten leak units
xmlr_m   lkp   lkn   vss  vss sg13_lv_nmos w=1.5u  l=1u
xmlr_d   lkp   lkp   vdd  vdd sg13_lv_pmos w=1.5u  l=1u                   $ ten pull-up leak units

* enable synchronised on ck8, which runs at half the rate of ck or slower, so
* that the flops have a whole cycle at 4.2 GHz on ck.  Three flops: two
* against metastability of the asynchronous request, one more so that a runt
* of ck8 during a tap change counts as one edge at most.
xsync1   req    ck8 sync1 lkn vdd vss postdiv_dff
xsync2   sync1  ck8 sync2 lkn vdd vss postdiv_dff
xsync3   sync2  ck8 run   lkn vdd vss postdiv_dff

* clock gate: run is taken while the clock is high and passed while it is low.
* Both latch stages are single clocked inverters, because the gate must settle
* within the low phase of 120 ps at 4.2 GHz. gate and gateb come from twin
* latches so that they switch together.
xckcb    ckc   ckcb  vdd vss postdiv_inv wn=2u wp=3.6u ngn=2 ngp=4        $ 20 fF of latch clocks

* At tt run rises with a 150 ps edge from 33 ps into the 123 ps transparent
* phase of the hold latch, so holdb can be left halfway when the latch closes.
* A keeper of 1.2 um pulls it back before the gate latch opens. With 0.3 um
* holdb stayed near 0.5 V and half opened the gate through the low phase.
xhold    run   ckc   ckcb holdb lkp vdd vss postdiv_c2mos_high wn=4u wp=4u ngp=4 wk=1.2u   $ holdb settles in one high phase at ss_hot
xholdi   holdb hold  vdd vss postdiv_inv wn=1u wp=2u ngp=2
xgate    holdb ckcb  ckc  gate  lkn vdd vss postdiv_c2mos_low  wn=2.4u wp=4u ngp=4  $ settles 50 ps after the clock falls at ss_hot
xgateb   hold  ckcb  ckc  gateb lkp vdd vss postdiv_c2mos_high wn=4u wp=4u ngp=4    $ gateb falls with gate despite the later ckcb

* The gated clock passes through a transmission gate rather than a NAND and
* an inverter. Two fewer stages keep the duty cycle of ck at ss_hot.
xmpass_n ckx   gate  out  vss sg13_lv_nmos w=1.5u l=0.13u ng=2             $ 4 fF of outdrv input
xmpass_p ckx   gateb out  vdd sg13_lv_pmos w=3u   l=0.13u ng=3
xmclamp  out   gateb vss  vss sg13_lv_nmos w=0.3u l=0.26u                  $ weak, so it does not delay the first edge

cw_ckx   ckx  vss 2f
cw_ckc   ckc  vss 3f
cw_out   out  vss 2f
cw_sel   sel_tap vss 5f
.ends postdiv
