* ----------------------------------------------------------------------------
* input_flop.spice  low-leakage input register, rising edge
* ----------------------------------------------------------------------------
* Static transmission-gate master-slave flop. Between accesses the clock and
* every input are low and the flop holds 0, so ckb, mb, sf and qb sit high.
* Their pull-downs are stacked pairs, which leak about a fifth of a single
* device, and the PMOS devices that idle off are 0.18 um or longer: fourteen
* of these idle together and their off current counts against the macro's
* leakage.
.subckt input_flop d clk q qb vdd vss

* local clock phases
XPC1 ckb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNC1 ckb clk xc1 vss sg13_lv_nmos w=0.30u l=0.13u
XNC3 xc1 clk vss vss sg13_lv_nmos w=0.30u l=0.13u
XPC2 ck  ckb vdd vdd sg13_lv_pmos w=0.30u l=0.20u
XNC2 ck  ckb vss vss sg13_lv_nmos w=0.15u l=0.13u

* master, transparent while clk is low
XNT1 d   ckb m   vss sg13_lv_nmos w=0.15u l=0.13u
XPT1 d   ck  m   vdd sg13_lv_pmos w=0.15u l=0.13u
XPM1 mb  m   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNM1 mb  m   xm1 vss sg13_lv_nmos w=0.30u l=0.13u
XNM3 xm1 m   vss vss sg13_lv_nmos w=0.30u l=0.13u
XPM2 mf  mb  vdd vdd sg13_lv_pmos w=0.15u l=0.20u
XNM2 mf  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNT2 mf  ck  m   vss sg13_lv_nmos w=0.15u l=0.13u
XPT2 mf  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while clk is high
XNT3 mb  ck  s   vss sg13_lv_nmos w=0.20u l=0.13u
XPT3 mb  ckb s   vdd sg13_lv_pmos w=0.20u l=0.13u
XPS1 sb  s   vdd vdd sg13_lv_pmos w=0.30u l=0.20u
XNS1 sb  s   vss vss sg13_lv_nmos w=0.15u l=0.13u
XPS2 sf  sb  vdd vdd sg13_lv_pmos w=0.15u l=0.20u
XNS2 sf  sb  xs2 vss sg13_lv_nmos w=0.15u l=0.13u
XNS3 xs2 sb  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNT4 sf  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u
XPT4 sf  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u

* Outputs, a predecoder or column driver each. q is taken from s, a stage
* sooner than through qb, so the predecoder settles before the wordline rail
* rises. qb idles high, so its pull-up is short at no cost in leakage.
XPO1 qb  sb  vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XNO1 qb  sb  xo1 vss sg13_lv_nmos w=0.30u l=0.13u
XNO3 xo1 sb  vss vss sg13_lv_nmos w=0.30u l=0.13u
XPO2 q   s   vdd vdd sg13_lv_pmos w=0.60u l=0.26u
XNO2 q   s   vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends input_flop
