* ----------------------------------------------------------------------------
* wl_driver.spice  wordline driver, NAND3 and inverter
* ----------------------------------------------------------------------------
.subckt wl_driver pa pb en wl wlvdd vdd vss

* NAND3, stack widened to keep the fall near an inverter's
XPN1 nw pa vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPN2 nw pb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPN3 nw en vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNN1 nw en x1  vss sg13_lv_nmos w=0.60u l=0.13u
XNN2 x1 pa x2  vss sg13_lv_nmos w=0.60u l=0.13u
XNN3 x2 pb vss vss sg13_lv_nmos w=0.60u l=0.13u

* output, about 25 fF of row: 32 access gates and wire. The source is the
* rail that the control gates off between accesses, so the idle drivers leak
* through one header instead of seventeen pull-ups.
XPO  wl nw wlvdd vdd sg13_lv_pmos w=1.50u l=0.13u
XNO  wl nw vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends wl_driver
