* ----------------------------------------------------------------------------
* output_latch.spice  NOR set-reset latch with output gate
* ----------------------------------------------------------------------------
* state and q hold the same value while dout and doutb are low. XNB1 and XNS1
* therefore join q to state rather than to vss, so between reads they have no
* voltage across them and no off current. NMOS off current rises with length
* in this kit, so the idle-off pull-downs are minimum length and stacked.
* dout and doutb each see 0.2275 um2 of gate.
.subckt output_latch dout doutb q vdd vss

* set side, state = nor(doutb, stateb)
XPS1  mids   doutb  vdd    vdd  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, state drives no load
XPS2  state  stateb mids   vdd  sg13_lv_pmos  w=0.15u  l=0.70u  $ idles off at q = 0, long
XNS2  state  stateb holds  vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ idle off at q = 1, stacked
XNS3  holds  stateb vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ idle off at q = 1, stacked
XNS1  state  doutb  q      vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum, clears state into q

* reset side, stateb = nor(dout, state)
XPR1  midr   dout   vdd    vdd  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum
XPR2  stateb state  midr   vdd  sg13_lv_pmos  w=0.15u  l=0.30u  $ idles off at q = 1, long
XNR1  stateb dout   setr   vss  sg13_lv_nmos  w=0.80u  l=0.13u  $ idle off at q = 0, stacked, wide for the set
XNR4  setr   dout   vss    vss  sg13_lv_nmos  w=0.80u  l=0.13u  $ idle off at q = 0, stacked, wide for the set
XNR2  stateb state  holdr  vss  sg13_lv_nmos  w=0.20u  l=0.13u  $ idle off at q = 0, stacked
XNR3  holdr  state  vss    vss  sg13_lv_nmos  w=0.20u  l=0.13u  $ idle off at q = 0, stacked

* output gate, q = nor(stateb, doutb), 10 fF load
* doutb clears q directly, so a read of 0 does not wait for the latch to
* flip through its long PMOS.
XPB1  midq   doutb  vdd    vdd  sg13_lv_pmos  w=1.30u  l=0.13u  $ idles on, wide so XPB2 sets the drive
XPB2  q      stateb midq   vdd  sg13_lv_pmos  w=0.95u  l=0.25u  $ idles off at q = 0, sets dout to q
XNB2  q      doutb  vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ idle off at q = 1, minimum
XNB1  q      stateb state  vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum, holds q low through state
.ends output_latch
