sg13_lv off current
* ----------------------------------------------------------------------------
* leakage.sp  off current template for sg13_lv devices
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib @LIB@
.temp @TEMP@

VDD   vdd  0    @VDD@

* ============================================================================
* NMOS, gate, source and body at vss
* ============================================================================
* Each ammeter sits in the drain, so the figure holds subthreshold, junction,
* GIDL and gate-to-drain tunneling current alike. At cold corners the gate
* part can be most of it.

VN_015_013  vdd         dn_015_013  0
VN_015_018  vdd         dn_015_018  0
VN_015_026  vdd         dn_015_026  0
VN_015_035  vdd         dn_015_035  0
VN_015_050  vdd         dn_015_050  0
VN_015_100  vdd         dn_015_100  0
VN_100_013  vdd         dn_100_013  0
VN_100_018  vdd         dn_100_018  0
VN_100_026  vdd         dn_100_026  0
VN_100_035  vdd         dn_100_035  0
VN_100_050  vdd         dn_100_050  0
VN_100_100  vdd         dn_100_100  0

XN_015_013  dn_015_013  0    0    0    sg13_lv_nmos  w=0.15u  l=0.13u
XN_015_018  dn_015_018  0    0    0    sg13_lv_nmos  w=0.15u  l=0.18u
XN_015_026  dn_015_026  0    0    0    sg13_lv_nmos  w=0.15u  l=0.26u
XN_015_035  dn_015_035  0    0    0    sg13_lv_nmos  w=0.15u  l=0.35u
XN_015_050  dn_015_050  0    0    0    sg13_lv_nmos  w=0.15u  l=0.50u
XN_015_100  dn_015_100  0    0    0    sg13_lv_nmos  w=0.15u  l=1.00u
XN_100_013  dn_100_013  0    0    0    sg13_lv_nmos  w=1.00u  l=0.13u
XN_100_018  dn_100_018  0    0    0    sg13_lv_nmos  w=1.00u  l=0.18u
XN_100_026  dn_100_026  0    0    0    sg13_lv_nmos  w=1.00u  l=0.26u
XN_100_035  dn_100_035  0    0    0    sg13_lv_nmos  w=1.00u  l=0.35u
XN_100_050  dn_100_050  0    0    0    sg13_lv_nmos  w=1.00u  l=0.50u
XN_100_100  dn_100_100  0    0    0    sg13_lv_nmos  w=1.00u  l=1.00u

* ============================================================================
* PMOS, gate, source and body at vdd
* ============================================================================

VP_015_013  dp_015_013  0           0
VP_015_018  dp_015_018  0           0
VP_015_026  dp_015_026  0           0
VP_015_035  dp_015_035  0           0
VP_015_050  dp_015_050  0           0
VP_015_100  dp_015_100  0           0
VP_100_013  dp_100_013  0           0
VP_100_018  dp_100_018  0           0
VP_100_026  dp_100_026  0           0
VP_100_035  dp_100_035  0           0
VP_100_050  dp_100_050  0           0
VP_100_100  dp_100_100  0           0

XP_015_013  dp_015_013  vdd  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
XP_015_018  dp_015_018  vdd  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.18u
XP_015_026  dp_015_026  vdd  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.26u
XP_015_035  dp_015_035  vdd  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.35u
XP_015_050  dp_015_050  vdd  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.50u
XP_015_100  dp_015_100  vdd  vdd  vdd  sg13_lv_pmos  w=0.15u  l=1.00u
XP_100_013  dp_100_013  vdd  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.13u
XP_100_018  dp_100_018  vdd  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.18u
XP_100_026  dp_100_026  vdd  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.26u
XP_100_035  dp_100_035  vdd  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.35u
XP_100_050  dp_100_050  vdd  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.50u
XP_100_100  dp_100_100  vdd  vdd  vdd  sg13_lv_pmos  w=1.00u  l=1.00u

* ============================================================================
* Operating point
* ============================================================================

.control
set num_threads=1
op
print i(vn_015_013) i(vn_015_018) i(vn_015_026) i(vn_015_035) i(vn_015_050) i(vn_015_100)
print i(vn_100_013) i(vn_100_018) i(vn_100_026) i(vn_100_035) i(vn_100_050) i(vn_100_100)
print i(vp_015_013) i(vp_015_018) i(vp_015_026) i(vp_015_035) i(vp_015_050) i(vp_015_100)
print i(vp_100_013) i(vp_100_018) i(vp_100_026) i(vp_100_035) i(vp_100_050) i(vp_100_100)
.endc

.end
