* ----------------------------------------------------------------------------
* precharge.spice  bitline precharge and equalize, one pair
* ----------------------------------------------------------------------------
.subckt precharge bl blb pcb vdd

* restores a fully written 20 fF line in about 0.3 ns at ss_cold
XPB  bl  pcb vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPBB blb pcb vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* equalizer
XPEQ bl  pcb blb vdd sg13_lv_pmos w=0.40u l=0.13u
.ends precharge
