* ----------------------------------------------------------------------------
* characterize_cell.spice  extracted-style bitcell for the wire reader
* ----------------------------------------------------------------------------
* Wordline capacitors sum to 0.45 fF, bitline ones to 0.3 fF.
.subckt other a b
C1 a wl 1p
.ends other
.subckt sram_cell bl blb wl q qb vdd avss vss
X0 vdd qb q vdd sg13_lv_pmos w=0.15u
+ l=0.4u
Cw0 avss bl 2.5e-16
Cw1 q wl 0.1f
Cw2 wl vss 2.0e-16
Cw3 vdd
+ wl 150a
Cw4 bl vss 0.05f
.ends sram_cell
