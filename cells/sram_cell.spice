* ----------------------------------------------------------------------------
* sram_cell.spice  6T bitcell, q and qb brought out
* ----------------------------------------------------------------------------
* Ratios from Seevinck eq. (2): r = beta_driver/beta_access, q = beta_pullup/beta_access.
.subckt sram_cell bl blb wl q qb vdd avss vss

* pull-ups, long to cut PMOS off current and weaken write fight
XPU1 q  qb vdd  vdd sg13_lv_pmos w=0.15u l=0.40u
XPU2 qb q  vdd  vdd sg13_lv_pmos w=0.15u l=0.40u

* drivers, sources on the switched array ground
XPD1 q  qb avss vss sg13_lv_nmos w=0.42u l=0.13u
XPD2 qb q  avss vss sg13_lv_nmos w=0.42u l=0.13u

* access devices
XPG1 bl  wl q  vss  sg13_lv_nmos w=0.20u l=0.13u
XPG2 blb wl qb vss  sg13_lv_nmos w=0.20u l=0.13u
.ends sram_cell
