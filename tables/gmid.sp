sg13_lv gm/ID sweeps
* ----------------------------------------------------------------------------
* gmid.sp  gm/ID sweep template for sg13_lv devices
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib @LIB@
.temp @TEMP@

VDD   vdd  0    @VDD@

* ============================================================================
* NMOS, source and body at vss
* ============================================================================

VGN   gn   0    0
VDN   dn   0    0.1

VN_015_013  dn  dn_015_013  0
VN_015_026  dn  dn_015_026  0
VN_015_050  dn  dn_015_050  0
VN_015_100  dn  dn_015_100  0
VN_100_013  dn  dn_100_013  0
VN_100_026  dn  dn_100_026  0
VN_100_050  dn  dn_100_050  0
VN_100_100  dn  dn_100_100  0

XN_015_013  dn_015_013  gn  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XN_015_026  dn_015_026  gn  0  0  sg13_lv_nmos  w=0.15u  l=0.26u
XN_015_050  dn_015_050  gn  0  0  sg13_lv_nmos  w=0.15u  l=0.50u
XN_015_100  dn_015_100  gn  0  0  sg13_lv_nmos  w=0.15u  l=1.00u
XN_100_013  dn_100_013  gn  0  0  sg13_lv_nmos  w=1.00u  l=0.13u
XN_100_026  dn_100_026  gn  0  0  sg13_lv_nmos  w=1.00u  l=0.26u
XN_100_050  dn_100_050  gn  0  0  sg13_lv_nmos  w=1.00u  l=0.50u
XN_100_100  dn_100_100  gn  0  0  sg13_lv_nmos  w=1.00u  l=1.00u

* ============================================================================
* PMOS, source and body at vdd
* ============================================================================
* Both sources are written from vdd down, so their values are vsg and vsd.

VSGP  vdd  gp   0
VSDP  vdd  dp   0.1

VP_015_013  dp_015_013  dp  0
VP_015_026  dp_015_026  dp  0
VP_015_050  dp_015_050  dp  0
VP_015_100  dp_015_100  dp  0
VP_100_013  dp_100_013  dp  0
VP_100_026  dp_100_026  dp  0
VP_100_050  dp_100_050  dp  0
VP_100_100  dp_100_100  dp  0

XP_015_013  dp_015_013  gp  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
XP_015_026  dp_015_026  gp  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.26u
XP_015_050  dp_015_050  gp  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.50u
XP_015_100  dp_015_100  gp  vdd  vdd  sg13_lv_pmos  w=0.15u  l=1.00u
XP_100_013  dp_100_013  gp  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.13u
XP_100_026  dp_100_026  gp  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.26u
XP_100_050  dp_100_050  gp  vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.50u
XP_100_100  dp_100_100  gp  vdd  vdd  sg13_lv_pmos  w=1.00u  l=1.00u

* ============================================================================
* Sweeps
* ============================================================================
* Every drain bias is also run 5 mV either side, and the gate sweep runs
* 10 mV past both ends, so that gm and gds can be taken as central
* differences at every table point.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

let supply = @VDD@
let gate_stop = supply + 0.01

let drain_bias = vector(3)
let drain_bias[0] = 0.1
let drain_bias[1] = supply/2
let drain_bias[2] = supply

save v(dn) i(vn_015_013) i(vn_015_026) i(vn_015_050) i(vn_015_100)
+ i(vn_100_013) i(vn_100_026) i(vn_100_050) i(vn_100_100)
save v(vdd) v(dp) i(vp_015_013) i(vp_015_026) i(vp_015_050) i(vp_015_100)
+ i(vp_100_013) i(vp_100_026) i(vp_100_050) i(vp_100_100)

let k = 0
repeat 9
  let vds = drain_bias[floor(k/3)] + 0.005*(k - 3*floor(k/3) - 1)
  alter vdn  dc = $&vds
  alter vsdp dc = $&vds

  dc vgn -0.01 $&gate_stop 0.005
  wrdata gmid_nmos.dat v(dn) i(vn_015_013) i(vn_015_026) i(vn_015_050)
  + i(vn_015_100) i(vn_100_013) i(vn_100_026) i(vn_100_050) i(vn_100_100)

  dc vsgp -0.01 $&gate_stop 0.005
  wrdata gmid_pmos.dat v(vdd) v(dp) i(vp_015_013) i(vp_015_026) i(vp_015_050)
  + i(vp_015_100) i(vp_100_013) i(vp_100_026) i(vp_100_050) i(vp_100_100)

  let k = k + 1
end
.endc

.end
