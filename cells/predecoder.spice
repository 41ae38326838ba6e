* ----------------------------------------------------------------------------
* predecoder.spice  static 2-to-4 predecoders on addr[4:1]
* ----------------------------------------------------------------------------
* pa selects within addr[2:1], pb within addr[4:3]. Each output is a NAND2
* and an inverter that drives four wordline drivers and about 10 fF of wire.
.subckt predecoder a1 a1b a2 a2b a3 a3b a4 a4b pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd vss

* pa0 = !a2 & !a1
XPA0P1 na0 a1b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA0P2 na0 a2b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA0N1 na0 a1b xa0 vss  sg13_lv_nmos w=0.40u l=0.13u
XPA0N2 xa0 a2b vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPA0IP pa0 na0 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPA0IN pa0 na0 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pa1 = !a2 & a1
XPA1P1 na1 a1  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA1P2 na1 a2b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA1N1 na1 a1  xa1 vss  sg13_lv_nmos w=0.40u l=0.13u
XPA1N2 xa1 a2b vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPA1IP pa1 na1 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPA1IN pa1 na1 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pa2 = a2 & !a1
XPA2P1 na2 a1b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA2P2 na2 a2  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA2N1 na2 a1b xa2 vss  sg13_lv_nmos w=0.40u l=0.13u
XPA2N2 xa2 a2  vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPA2IP pa2 na2 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPA2IN pa2 na2 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pa3 = a2 & a1
XPA3P1 na3 a1  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA3P2 na3 a2  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPA3N1 na3 a1  xa3 vss  sg13_lv_nmos w=0.40u l=0.13u
XPA3N2 xa3 a2  vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPA3IP pa3 na3 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPA3IN pa3 na3 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pb0 = !a4 & !a3
XPB0P1 nb0 a3b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB0P2 nb0 a4b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB0N1 nb0 a3b xb0 vss  sg13_lv_nmos w=0.40u l=0.13u
XPB0N2 xb0 a4b vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPB0IP pb0 nb0 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPB0IN pb0 nb0 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pb1 = !a4 & a3
XPB1P1 nb1 a3  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB1P2 nb1 a4b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB1N1 nb1 a3  xb1 vss  sg13_lv_nmos w=0.40u l=0.13u
XPB1N2 xb1 a4b vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPB1IP pb1 nb1 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPB1IN pb1 nb1 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pb2 = a4 & !a3
XPB2P1 nb2 a3b vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB2P2 nb2 a4  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB2N1 nb2 a3b xb2 vss  sg13_lv_nmos w=0.40u l=0.13u
XPB2N2 xb2 a4  vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPB2IP pb2 nb2 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPB2IN pb2 nb2 vss vss  sg13_lv_nmos w=0.30u l=0.13u

* pb3 = a4 & a3
XPB3P1 nb3 a3  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB3P2 nb3 a4  vdd vdd  sg13_lv_pmos w=0.30u l=0.20u
XPB3N1 nb3 a3  xb3 vss  sg13_lv_nmos w=0.40u l=0.13u
XPB3N2 xb3 a4  vss vss  sg13_lv_nmos w=0.40u l=0.13u
XPB3IP pb3 nb3 vdd vdd  sg13_lv_pmos w=1.00u l=0.26u
XPB3IN pb3 nb3 vss vss  sg13_lv_nmos w=0.30u l=0.13u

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
