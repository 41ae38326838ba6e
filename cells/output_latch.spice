* ----------------------------------------------------------------------------
* output_latch.spice  NOR set-reset latch with output gate
* ----------------------------------------------------------------------------
.subckt output_latch dout doutb q vdd vss

* set side, state = NOR(doutb, stateb)
XPS1  mids   doutb  vdd    vdd  sg13_lv_pmos  w=0.3u  l=0.2u
XPS2  state  stateb mids   vdd  sg13_lv_pmos  w=0.3u  l=0.3u
XNS1  state  doutb  vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNS2  state  stateb holds  vss  sg13_lv_nmos  w=0.2u  l=0.13u
XNS3  holds  stateb vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u

* reset side, stateb = NOR(dout, state)
XPR1  midr   dout   vdd    vdd  sg13_lv_pmos  w=0.3u  l=0.2u
XPR2  stateb state  midr   vdd  sg13_lv_pmos  w=0.3u  l=0.3u
XNR1  stateb dout   vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNR2  stateb state  holdr  vss  sg13_lv_nmos  w=0.2u  l=0.13u
XNR3  holdr  state  vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u

* output gate, q = NOR(stateb, doutb), 10 fF load
* doutb clears q directly, so a read of 0 does not wait for the latch to
* flip through its stacked PMOS.
XPB1  midq   doutb  vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u
XPB2  q      stateb midq   vdd  sg13_lv_pmos  w=1.5u  l=0.25u
XNB1  q      stateb vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u
XNB2  q      doutb  vss    vss  sg13_lv_nmos  w=0.2u  l=0.13u
.ends output_latch
