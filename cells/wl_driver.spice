* ----------------------------------------------------------------------------
* wl_driver.spice  wordline driver, row select and rail pass
* ----------------------------------------------------------------------------
.subckt wl_driver pa pb enb wl wlvdd vdd vss

* row select, settled from the predecoder before the rail rises; the
* pull-ups of the one row selected between accesses idle off
XPN1 nsel pa vdd vdd sg13_lv_pmos w=0.30u l=0.18u
XPN2 nsel pb vdd vdd sg13_lv_pmos w=0.30u l=0.18u
XNN1 nsel pa x1  vss sg13_lv_nmos w=0.60u l=0.13u
XNN2 x1   pb vss vss sg13_lv_nmos w=0.60u l=0.13u

* output, about 25 fF of row: 32 access gates and wire. The selected row
* passes the rail that the control drives from wlenb, so the rise is one
* stage after the enable and the idle drivers leak through no pull-up.
XPO  wl nsel wlvdd vdd sg13_lv_pmos w=2.50u l=0.13u
XNO  wl nsel vss   vss sg13_lv_nmos w=0.40u l=0.13u

* The enable rises at the stop, so this ends the row directly while the rail
* falls with it, and holds the row down between accesses. The pass device
* alone would leave the row at a PMOS threshold.
XNK  wl enb  vss   vss sg13_lv_nmos w=1.00u l=0.13u
.ends wl_driver
