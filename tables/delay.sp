sg13_lv inverter delay against fanout
* ----------------------------------------------------------------------------
* delay.sp  inverter fanout delay template for sg13_lv
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib @LIB@
.temp @TEMP@
.param vdd = @VDD@

* ============================================================================
* Inverters
* ============================================================================

.subckt inv a y vdd vss
XMN  y  a  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u
XMP  y  a  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.13u
.ends inv

.subckt inv_lp a y vdd vss
XMN  y  a  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u
XMP  y  a  vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.35u
.ends inv_lp

* ============================================================================
* Loads
* ============================================================================
* fan_N is N inverter inputs with open outputs. leaf_N is one inverter
* loaded by fan_N, and load_N is N leaves, so that every gate on the output
* under test switches into its own fanout and shows a realistic Miller charge.

.subckt fan_1 a vdd vss
X1  a  y1  vdd  vss  inv
.ends fan_1

.subckt fan_2 a vdd vss
X1  a  y1  vdd  vss  inv
X2  a  y2  vdd  vss  inv
.ends fan_2

.subckt fan_4 a vdd vss
X1  a  y1  vdd  vss  inv
X2  a  y2  vdd  vss  inv
X3  a  y3  vdd  vss  inv
X4  a  y4  vdd  vss  inv
.ends fan_4

.subckt fan_8 a vdd vss
X1  a  y1  vdd  vss  inv
X2  a  y2  vdd  vss  inv
X3  a  y3  vdd  vss  inv
X4  a  y4  vdd  vss  inv
X5  a  y5  vdd  vss  inv
X6  a  y6  vdd  vss  inv
X7  a  y7  vdd  vss  inv
X8  a  y8  vdd  vss  inv
.ends fan_8

.subckt leaf_1 a vdd vss
X1  a  y  vdd  vss  inv
XF  y  vdd  vss  fan_1
.ends leaf_1

.subckt leaf_2 a vdd vss
X1  a  y  vdd  vss  inv
XF  y  vdd  vss  fan_2
.ends leaf_2

.subckt leaf_4 a vdd vss
X1  a  y  vdd  vss  inv
XF  y  vdd  vss  fan_4
.ends leaf_4

.subckt leaf_8 a vdd vss
X1  a  y  vdd  vss  inv
XF  y  vdd  vss  fan_8
.ends leaf_8

.subckt load_2 a vdd vss
X1  a  vdd  vss  leaf_2
X2  a  vdd  vss  leaf_2
.ends load_2

.subckt load_4 a vdd vss
X1  a  vdd  vss  leaf_4
X2  a  vdd  vss  leaf_4
X3  a  vdd  vss  leaf_4
X4  a  vdd  vss  leaf_4
.ends load_4

.subckt load_8 a vdd vss
X1  a  vdd  vss  leaf_8
X2  a  vdd  vss  leaf_8
X3  a  vdd  vss  leaf_8
X4  a  vdd  vss  leaf_8
X5  a  vdd  vss  leaf_8
X6  a  vdd  vss  leaf_8
X7  a  vdd  vss  leaf_8
X8  a  vdd  vss  leaf_8
.ends load_8

.subckt fan_lp_1 a vdd vss
X1  a  y1  vdd  vss  inv_lp
.ends fan_lp_1

.subckt fan_lp_4 a vdd vss
X1  a  y1  vdd  vss  inv_lp
X2  a  y2  vdd  vss  inv_lp
X3  a  y3  vdd  vss  inv_lp
X4  a  y4  vdd  vss  inv_lp
.ends fan_lp_4

.subckt leaf_lp_1 a vdd vss
X1  a  y  vdd  vss  inv_lp
XF  y  vdd  vss  fan_lp_1
.ends leaf_lp_1

.subckt leaf_lp_4 a vdd vss
X1  a  y  vdd  vss  inv_lp
XF  y  vdd  vss  fan_lp_4
.ends leaf_lp_4

.subckt load_lp_4 a vdd vss
X1  a  vdd  vss  leaf_lp_4
X2  a  vdd  vss  leaf_lp_4
X3  a  vdd  vss  leaf_lp_4
X4  a  vdd  vss  leaf_lp_4
.ends load_lp_4

* ============================================================================
* Stimulus
* ============================================================================
* Each chain is fed through its own source resistor and two shaping stages
* that carry the same fanout as the stage under test, so the input edge is
* the one the stage would see inside a chain of its own kind.

VDD   vdd  0    {vdd}
VIN   src  0    PULSE(0 {vdd} 100p 50p 50p 2n 4n)

* ============================================================================
* inv, fanout 1, 2, 4 and 8
* ============================================================================

RS_1     src   a_1  200
XS1_1    a_1   b_1  vdd  0  inv
XS2_1    b_1   i_1  vdd  0  inv
XDUT_1   i_1   o_1  vdd  0  inv
XL_1     o_1   vdd  0  leaf_1

RS_2     src   a_2  200
XS1_2    a_2   b_2  vdd  0  inv
XB_2     b_2   vdd  0  fan_1
XS2_2    b_2   i_2  vdd  0  inv
XI_2     i_2   vdd  0  fan_1
XDUT_2   i_2   o_2  vdd  0  inv
XL_2     o_2   vdd  0  load_2

RS_4     src   a_4  200
XS1_4    a_4   b_4  vdd  0  inv
XB1_4    b_4   vdd  0  fan_1
XB2_4    b_4   vdd  0  fan_2
XS2_4    b_4   i_4  vdd  0  inv
XI1_4    i_4   vdd  0  fan_1
XI2_4    i_4   vdd  0  fan_2
XDUT_4   i_4   o_4  vdd  0  inv
XL_4     o_4   vdd  0  load_4

RS_8     src   a_8  200
XS1_8    a_8   b_8  vdd  0  inv
XB1_8    b_8   vdd  0  fan_1
XB2_8    b_8   vdd  0  fan_2
XB4_8    b_8   vdd  0  fan_4
XS2_8    b_8   i_8  vdd  0  inv
XI1_8    i_8   vdd  0  fan_1
XI2_8    i_8   vdd  0  fan_2
XI4_8    i_8   vdd  0  fan_4
XDUT_8   i_8   o_8  vdd  0  inv
XL_8     o_8   vdd  0  load_8

* ============================================================================
* inv_lp, fanout 1 and 4
* ============================================================================

RS_LP_1    src     a_lp_1  200
XS1_LP_1   a_lp_1  b_lp_1  vdd  0  inv_lp
XS2_LP_1   b_lp_1  i_lp_1  vdd  0  inv_lp
XDUT_LP_1  i_lp_1  o_lp_1  vdd  0  inv_lp
XL_LP_1    o_lp_1  vdd  0  leaf_lp_1

RS_LP_4    src     a_lp_4  200
XS1_LP_4   a_lp_4  b_lp_4  vdd  0  inv_lp
XB_LP_4    b_lp_4  vdd  0  fan_lp_4
XS2_LP_4   b_lp_4  i_lp_4  vdd  0  inv_lp
XI_LP_4    i_lp_4  vdd  0  fan_lp_4
XDUT_LP_4  i_lp_4  o_lp_4  vdd  0  inv_lp
XL_LP_4    o_lp_4  vdd  0  load_lp_4

* ============================================================================
* Transient and delays
* ============================================================================

.control
set num_threads=1
let half = @VDD@/2
save v(i_1) v(o_1) v(i_2) v(o_2) v(i_4) v(o_4) v(i_8) v(o_8)
+ v(i_lp_1) v(o_lp_1) v(i_lp_4) v(o_lp_4)
tran 5p 4.2n

meas tran tphl_inv_1    trig v(i_1)    val=$&half rise=1 targ v(o_1)    val=$&half fall=1
meas tran tplh_inv_1    trig v(i_1)    val=$&half fall=1 targ v(o_1)    val=$&half rise=1
meas tran tphl_inv_2    trig v(i_2)    val=$&half rise=1 targ v(o_2)    val=$&half fall=1
meas tran tplh_inv_2    trig v(i_2)    val=$&half fall=1 targ v(o_2)    val=$&half rise=1
meas tran tphl_inv_4    trig v(i_4)    val=$&half rise=1 targ v(o_4)    val=$&half fall=1
meas tran tplh_inv_4    trig v(i_4)    val=$&half fall=1 targ v(o_4)    val=$&half rise=1
meas tran tphl_inv_8    trig v(i_8)    val=$&half rise=1 targ v(o_8)    val=$&half fall=1
meas tran tplh_inv_8    trig v(i_8)    val=$&half fall=1 targ v(o_8)    val=$&half rise=1
meas tran tphl_inv_lp_1 trig v(i_lp_1) val=$&half rise=1 targ v(o_lp_1) val=$&half fall=1
meas tran tplh_inv_lp_1 trig v(i_lp_1) val=$&half fall=1 targ v(o_lp_1) val=$&half rise=1
meas tran tphl_inv_lp_4 trig v(i_lp_4) val=$&half rise=1 targ v(o_lp_4) val=$&half fall=1
meas tran tplh_inv_lp_4 trig v(i_lp_4) val=$&half fall=1 targ v(o_lp_4) val=$&half rise=1
.endc

.end
