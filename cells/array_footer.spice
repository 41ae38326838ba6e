* ----------------------------------------------------------------------------
* array_footer.spice  array source switch and standby clamp
* ----------------------------------------------------------------------------
.subckt array_footer avss fen vdd vss

* switch: 24 ohm at ff_hot, so a row read with its eight replica cells lifts
* avss by about 43 mV; gate about 40 fF
XSW  avss fen  vss vss sg13_lv_nmos w=30.0u l=0.13u ng=10

* Standby clamp. With the switch off, avss rises until the cells' leakage
* equals what this PMOS and the off switch carry. The nwell is tied to vdd,
* not to the source, so reverse body bias holds avss at 0.35 to 0.46 V over
* the corners. The clamp is long and narrow to put ff_hot, the corner with
* the highest bias, about 40 mV under the 500 mV row; the cold corners, where
* hold margin is smallest, stay near 0.35 V.
XCL  avss vss  vss vdd sg13_lv_pmos w=0.15u l=2.50u
.ends array_footer
