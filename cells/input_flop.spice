* ----------------------------------------------------------------------------
* input_flop.spice  low-leakage input register, rising edge
* ----------------------------------------------------------------------------
* Between accesses the clock and every input are low and the flop holds 0, so
* ckb, mb and qb idle high and ck, mf, sb and q idle low. NMOS off current
* rises with length in this kit, so the pull-downs of the high nodes stay at
* minimum length and are stacked. The pull-ups of the low nodes are long
* instead, which here gives more drive per unit of off current than a stack.
.subckt input_flop d clk q qb vdd vss

* local clock phases
XPC1 ckb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ clock input, sets clk load
XNC1 ckb clk xc1 vss sg13_lv_nmos w=0.30u l=0.13u  $ clock input, stacked
XNC3 xc1 clk vss vss sg13_lv_nmos w=0.30u l=0.13u  $ clock input, stacked
XPC2 ck  ckb vdd vdd sg13_lv_pmos w=0.36u l=0.35u  $ idles off, long
XNC2 ck  ckb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* master, transparent while clk is low
XNT1 d   ckb m   vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XPT1 d   ck  m   vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum
XPM1 mb  m   vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ lifts s for a 0
XNM1 mb  m   xm1 vss sg13_lv_nmos w=0.60u l=0.13u  $ idle off, three stacked
XNM3 xm1 m   xm2 vss sg13_lv_nmos w=0.60u l=0.13u  $ wide, pulls s down for a 1
XNM4 xm2 m   vss vss sg13_lv_nmos w=0.60u l=0.13u  $ wide, pulls s down for a 1

* master keeper, on while clk is high
* mf only holds m, so its pull-up is 1.5 um long. d must then settle about
* 0.1 ns before the edge at ss_cold, because mf rises slowly after m.
XPM2 mf  mb  vdd vdd sg13_lv_pmos w=0.15u l=1.50u  $ idles off, keeper only
XNM2 mf  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XNT2 mf  ck  m   vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XPT2 mf  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum

* slave, transparent while clk is high
XNT3 mb  ck  s   vss sg13_lv_nmos w=0.40u l=0.13u  $ wide, s is on the q path
XPT3 mb  ckb s   vdd sg13_lv_pmos w=0.40u l=0.13u  $ wide, s is on the q path
XPS1 sb  s   vdd vdd sg13_lv_pmos w=0.30u l=0.28u  $ idles off, long, sets qb fall
XNS1 sb  s   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* qb, into the predecoder, doubles as the slave keeper
XPO1 qb  sb  vdd vdd sg13_lv_pmos w=0.50u l=0.13u  $ idles on, qb rise
XNO1 qb  sb  xo1 vss sg13_lv_nmos w=0.30u l=0.13u  $ idle off, stacked, qb fall
XNO3 xo1 sb  vss vss sg13_lv_nmos w=0.30u l=0.13u  $ idle off, stacked, qb fall
XNT4 qb  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, weak against mb
XPT4 qb  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum, weak against mb

* q, a stage sooner than qb, so the predecoder settles before the rail
XPO2 q   s   vdd vdd sg13_lv_pmos w=0.70u l=0.26u  $ idles off, q rise into 18 fF
XNO2 q   s   vss vss sg13_lv_nmos w=0.60u l=0.13u  $ idles on, q fall, wide: weq ends a write
.ends input_flop
