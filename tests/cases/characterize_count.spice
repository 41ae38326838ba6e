* ----------------------------------------------------------------------------
* characterize_count.spice  nested subcircuits for the device count
* ----------------------------------------------------------------------------
* An inverter holds two transistors and a buffer two inverters, one MOS line
* and no other device, so a buffer counts five.
.subckt inverter a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.3u
+ l=0.13u
XN y a vss vss sg13_lv_nmos w=0.15u l=0.13u
C1 y vss 1f
.ends inverter
.subckt buffer a y vdd vss
X1 a m vdd vss inverter
X2 m y vdd vss inverter
M1 y a vss vss nmos_model w=1u l=1u
R1 m y 1k
.ends buffer
