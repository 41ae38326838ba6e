* ----------------------------------------------------------------------------
* sense_amp.spice  latch-type sense amplifier with PMOS input isolation
* ----------------------------------------------------------------------------
.subckt sense_amp sa sab sae pcb dout doutb vdd vss

* input isolation
XPI1  inner  sae    sa     vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XPI2  innerb sae    sab    vdd  sg13_lv_pmos  w=1.0u  l=0.13u

* precharge and equalize
* Both mux devices are off during a write, so these hold the latch at vdd.
XPP1  inner  pcb    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XPP2  innerb pcb    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XPEQ  inner  pcb    innerb vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* cross-coupled latch
* The NMOS pair sets the offset, so each device is 0.8 um2 (about 7 mV sigma
* for the amplifier). Short and wide rather than long keeps gm per gate area.
XPL1  inner  innerb vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.2u
XPL2  innerb inner  vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.2u
XNL1  inner  innerb tail   vss  sg13_lv_nmos  w=4.0u  l=0.2u  ng=4
XNL2  innerb inner  tail   vss  sg13_lv_nmos  w=4.0u  l=0.2u  ng=4

* foot
* The tail idles near vdd, so the foot is the main idle leak. It is two
* stacked devices of twice the width, which conduct like the single 1.5 um
* foot but leak about a fifth as much. Minimum length because NMOS off
* current rises with length in this kit.
XNF1  tail   sae    foot   vss  sg13_lv_nmos  w=3.0u  l=0.13u
XNF2  foot   sae    vss    vss  sg13_lv_nmos  w=3.0u  l=0.13u

* output inverters
* Both latch nodes sag to about half supply before one recovers. The NMOS
* holds the trip point there, so the losing output stays low, and the PMOS
* is long because it is off, with full supply across it, between accesses.
XPO1  dout   innerb vdd    vdd  sg13_lv_pmos  w=1.2u  l=0.4u
XNO1  dout   innerb vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPO2  doutb  inner  vdd    vdd  sg13_lv_pmos  w=1.2u  l=0.4u
XNO2  doutb  inner  vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u
.ends sense_amp
