* ----------------------------------------------------------------------------
* predecoder.spice  static 2-to-4 predecoders on addr[4:1]
* ----------------------------------------------------------------------------
* pa selects within addr[2:1], pb within addr[4:3]. Each output is one NOR2
* of register outputs, driving four wordline drivers and about 10 fF of wire.
* Three outputs of each group idle low, two of them behind a single off
* pull-up, so the stack is 0.18 um long. The input from
* a register's qb, a stage later than its q, sits next to the output.
.subckt predecoder a1 a1b a2 a2b a3 a3b a4 a4b pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd vss

* pa0 = !a2 & !a1
XPA0P1 ypa0 a1  vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPA0P2 pa0  a2  ypa0 vdd sg13_lv_pmos w=1.50u l=0.18u
XPA0N1 pa0  a1  vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPA0N2 pa0  a2  vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pa1 = !a2 & a1
XPA1P1 ypa1 a2  vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPA1P2 pa1  a1b ypa1 vdd sg13_lv_pmos w=1.50u l=0.18u
XPA1N1 pa1  a1b vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPA1N2 pa1  a2  vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pa2 = a2 & !a1
XPA2P1 ypa2 a1  vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPA2P2 pa2  a2b ypa2 vdd sg13_lv_pmos w=1.50u l=0.18u
XPA2N1 pa2  a1  vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPA2N2 pa2  a2b vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pa3 = a2 & a1
XPA3P1 ypa3 a1b vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPA3P2 pa3  a2b ypa3 vdd sg13_lv_pmos w=1.50u l=0.18u
XPA3N1 pa3  a1b vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPA3N2 pa3  a2b vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pb0 = !a4 & !a3
XPB0P1 ypb0 a3  vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPB0P2 pb0  a4  ypb0 vdd sg13_lv_pmos w=1.50u l=0.18u
XPB0N1 pb0  a3  vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPB0N2 pb0  a4  vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pb1 = !a4 & a3
XPB1P1 ypb1 a4  vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPB1P2 pb1  a3b ypb1 vdd sg13_lv_pmos w=1.50u l=0.18u
XPB1N1 pb1  a3b vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPB1N2 pb1  a4  vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pb2 = a4 & !a3
XPB2P1 ypb2 a3  vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPB2P2 pb2  a4b ypb2 vdd sg13_lv_pmos w=1.50u l=0.18u
XPB2N1 pb2  a3  vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPB2N2 pb2  a4b vss  vss sg13_lv_nmos w=0.30u l=0.13u

* pb3 = a4 & a3
XPB3P1 ypb3 a3b vdd  vdd sg13_lv_pmos w=1.50u l=0.18u
XPB3P2 pb3  a4b ypb3 vdd sg13_lv_pmos w=1.50u l=0.18u
XPB3N1 pb3  a3b vss  vss sg13_lv_nmos w=0.30u l=0.13u
XPB3N2 pb3  a4b vss  vss sg13_lv_nmos w=0.30u l=0.13u

* predecode wires
CPA0 pa0 vss 10f
CPA1 pa1 vss 10f
CPA2 pa2 vss 10f
CPA3 pa3 vss 10f
CPB0 pb0 vss 10f
CPB1 pb1 vss 10f
CPB2 pb2 vss 10f
CPB3 pb3 vss 10f
.ends predecoder
