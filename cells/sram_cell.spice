* ----------------------------------------------------------------------------
* sram_cell.spice  6T bitcell, q and qb brought out
* ----------------------------------------------------------------------------
* r = beta_driver/beta_access = 2.1 from the drawn W/L, and q =
* beta_pullup/beta_access = 0.11 to 0.15 from a square-law fit at half supply.
* Seevinck eq. (2) at r = 2, q = 0.1 gives 152 mV at ff_hot and 1.08 V, the
* worst corner, against 130 mV required, and a write trip of 310 mV there
* (python3 -m atalis_sram.sizing). q is kept near 0.1 rather than moved to the
* eq. (2) flat point near 0.3, because the simulated SNM already varies by
* under 20 mV over supply at tt and a stronger pull-up costs write trip.
.subckt sram_cell bl blb wl q qb vdd avss vss

* pull-ups, long to cut PMOS off current and weaken the write fight
XPU1 q  qb vdd  vdd sg13_lv_pmos w=0.15u l=0.40u
XPU2 qb q  vdd  vdd sg13_lv_pmos w=0.15u l=0.40u

* drivers, sources on the switched array source
XPD1 q  qb avss vss sg13_lv_nmos w=0.42u l=0.13u
XPD2 qb q  avss vss sg13_lv_nmos w=0.42u l=0.13u

* access devices
XPG1 bl  wl q  vss  sg13_lv_nmos w=0.20u l=0.13u
XPG2 blb wl qb vss  sg13_lv_nmos w=0.20u l=0.13u
.ends sram_cell
