* ----------------------------------------------------------------------------
* array_footer.spice  array source switch and standby clamp
* ----------------------------------------------------------------------------
.subckt array_footer avss fen vdd vss

* switch, sized for a whole row of read current at ff_hot
XSW   avss fen  vss vss sg13_lv_nmos w=4.0u l=0.13u ng=4

* standby clamp, diode-connected
XCL   avss avss vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends array_footer
