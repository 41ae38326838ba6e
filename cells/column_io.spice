* ----------------------------------------------------------------------------
* column_io.spice  2:1 column mux and write driver, one bit
* ----------------------------------------------------------------------------
* A stored 1 has q high, so writing a 1 pulls blb low and writing a 0 pulls bl.
.subckt column_io bl0 blb0 bl1 blb1 rdb0 rdb1 wr0 wr1 weq din dinb sa sab vdd vss

* read mux, PMOS passes the near-vdd split without a threshold drop
XPR0  sa  rdb0 bl0  vdd sg13_lv_pmos w=0.60u l=0.13u
XPR0B sab rdb0 blb0 vdd sg13_lv_pmos w=0.60u l=0.13u
XPR1  sa  rdb1 bl1  vdd sg13_lv_pmos w=0.60u l=0.13u
XPR1B sab rdb1 blb1 vdd sg13_lv_pmos w=0.60u l=0.13u

* write mux
XNW0  bl0  wr0 wbl  vss sg13_lv_nmos w=0.80u l=0.13u
XNW0B blb0 wr0 wblb vss sg13_lv_nmos w=0.80u l=0.13u
XNW1  bl1  wr1 wbl  vss sg13_lv_nmos w=0.80u l=0.13u
XNW1B blb1 wr1 wblb vss sg13_lv_nmos w=0.80u l=0.13u

* write driver, footed by the registered write enable so that between
* accesses wbl and wblb float and the idle write mux devices do not leak
XND   wbl  dinb xd  vss sg13_lv_nmos w=1.60u l=0.13u
XNDB  wblb din  xd  vss sg13_lv_nmos w=1.60u l=0.13u
XNF   xd   weq  vss vss sg13_lv_nmos w=2.40u l=0.13u
.ends column_io
