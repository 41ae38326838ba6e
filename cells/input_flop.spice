* ----------------------------------------------------------------------------
* input_flop.spice  low-leakage input register, rising edge
* ----------------------------------------------------------------------------
* Between accesses the clock is low, the master follows d and the slave holds
* the last edge's value, so d and the held value can each be 0 or 1. Every
* node is sized to leak little in both of its states: NMOS that idle off are
* stacked at minimum length, and PMOS that idle off are long. The slave takes
* its 1 through a clocked inverter footed by clk itself, and its 0 through an
* assist from mb footed by clk, which pulls q and sb low at the edge. The
* strong paths are thus off between accesses, and small stacks hold q and sb.
.subckt input_flop d clk q qb vdd vss

* local clock phase
XPC1 ckb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ clock input
XNC1 ckb clk xc1 vss sg13_lv_nmos w=0.30u l=0.13u  $ idles off, stacked
XNC3 xc1 clk vss vss sg13_lv_nmos w=0.30u l=0.13u  $ idles off, stacked

* master, transparent while clk is low
XNT1 d   ckb m   vss sg13_lv_nmos w=0.20u l=0.13u
XPT1 d   clk m   vdd sg13_lv_pmos w=0.20u l=0.13u
XPM1 mb  m   vdd vdd sg13_lv_pmos w=0.30u l=0.30u  $ long, drives the assist gates
XNM1 mb  m   xm1 vss sg13_lv_nmos w=0.30u l=0.13u  $ stacked
XNM3 xm1 m   vss vss sg13_lv_nmos w=0.30u l=0.13u  $ stacked

* master keeper, on while clk is high
* The keeper's NMOS turns on with clk itself, so mf must follow mb before the
* edge. Its pull-up is sized for the setup of a captured 1.
XPM2 mf  mb  vdd vdd sg13_lv_pmos w=0.20u l=0.35u
XNM2 mf  mb  xm2 vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper only, stacked
XNM4 xm2 mb  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper only, stacked
XNT2 mf  clk m   vss sg13_lv_nmos w=0.15u l=0.13u
XPT2 mf  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u

* slave input, clocked inverter from m
XPI1 xi1 m   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPI2 s   ckb xi1 vdd sg13_lv_pmos w=0.30u l=0.30u  $ long, s rises off the q path
XNI1 s   clk xi2 vss sg13_lv_nmos w=0.50u l=0.13u  $ clk foot, stacked, captures a 1
XNI2 xi2 clk xi3 vss sg13_lv_nmos w=0.50u l=0.13u  $ clk foot, stacked
XNI3 xi3 m   vss vss sg13_lv_nmos w=0.50u l=0.13u

* sb, the slave's complement
XPS1 sb  s   vdd vdd sg13_lv_pmos w=0.30u l=0.35u  $ long, weak against the assist
XNS5 sb  mb  xf  vss sg13_lv_nmos w=0.45u l=0.13u  $ assist, captures a 0
XNS3 sb  s   xs2 vss sg13_lv_nmos w=0.15u l=0.13u  $ holds sb low, stacked
XNS4 xs2 s   vss vss sg13_lv_nmos w=0.20u l=0.13u  $ shared with q's holder

* assist foot, shared by q and sb, which are equal once settled
XNF1 xf  clk xf2 vss sg13_lv_nmos w=0.50u l=0.13u  $ idles off, stacked
XNF2 xf2 clk vss vss sg13_lv_nmos w=0.50u l=0.13u  $ idles off, stacked

* q, one stage from s for a 1 and from the assist for a 0
XNQ  q   mb  xf  vss sg13_lv_nmos w=0.45u l=0.13u  $ assist, q fall
XNO5 q   s   xs2 vss sg13_lv_nmos w=0.15u l=0.13u  $ holds q low
XPO2 q   s   vdd vdd sg13_lv_pmos w=0.50u l=0.35u  $ idles off, long, q rise

* qb, into the predecoder, doubles as the slave keeper
XPO1 qb  sb  vdd vdd sg13_lv_pmos w=0.60u l=0.28u  $ idles off, long, qb rise
XNO1 qb  sb  xo1 vss sg13_lv_nmos w=0.30u l=0.13u  $ idles off, stacked, qb fall
XNO3 xo1 sb  vss vss sg13_lv_nmos w=0.30u l=0.13u  $ idles off, stacked, qb fall
XNT4 qb  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper, on while clk is low
XPT4 qb  clk s   vdd sg13_lv_pmos w=0.15u l=0.13u  $ keeper, on while clk is low
.ends input_flop
