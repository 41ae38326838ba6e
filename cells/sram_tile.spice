* ----------------------------------------------------------------------------
* sram_tile.spice  4 x 4 live bitcells in a ring of dummies
* ----------------------------------------------------------------------------
* Rows 0 and 5 and columns 0 and 5 are dummies. Each row shares one poly
* wordline across all six cells, so the side dummies sit on the live
* wordlines with their bitlines on vdd. The dummy rows' wordlines are on vss,
* and the live columns' bitlines run through them as through the array.
.subckt sram_tile bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 q qb vdd avss vss

* dummy row
X0_0 vdd  vdd  vss q0_0  qb0_0  vdd avss vss sram_cell
X0_1 bl0  blb0 vss q0_1  qb0_1  vdd avss vss sram_cell
X0_2 bl1  blb1 vss q0_2  qb0_2  vdd avss vss sram_cell
X0_3 bl2  blb2 vss q0_3  qb0_3  vdd avss vss sram_cell
X0_4 bl3  blb3 vss q0_4  qb0_4  vdd avss vss sram_cell
X0_5 vdd  vdd  vss q0_5  qb0_5  vdd avss vss sram_cell

* live row 0
X1_0 vdd  vdd  wl0 q1_0  qb1_0  vdd avss vss sram_cell
X1_1 bl0  blb0 wl0 q1_1  qb1_1  vdd avss vss sram_cell
X1_2 bl1  blb1 wl0 q1_2  qb1_2  vdd avss vss sram_cell
X1_3 bl2  blb2 wl0 q1_3  qb1_3  vdd avss vss sram_cell
X1_4 bl3  blb3 wl0 q1_4  qb1_4  vdd avss vss sram_cell
X1_5 vdd  vdd  wl0 q1_5  qb1_5  vdd avss vss sram_cell

* live row 1
X2_0 vdd  vdd  wl1 q2_0  qb2_0  vdd avss vss sram_cell
X2_1 bl0  blb0 wl1 q2_1  qb2_1  vdd avss vss sram_cell
X2_2 bl1  blb1 wl1 q     qb     vdd avss vss sram_cell
X2_3 bl2  blb2 wl1 q2_3  qb2_3  vdd avss vss sram_cell
X2_4 bl3  blb3 wl1 q2_4  qb2_4  vdd avss vss sram_cell
X2_5 vdd  vdd  wl1 q2_5  qb2_5  vdd avss vss sram_cell

* live row 2
X3_0 vdd  vdd  wl2 q3_0  qb3_0  vdd avss vss sram_cell
X3_1 bl0  blb0 wl2 q3_1  qb3_1  vdd avss vss sram_cell
X3_2 bl1  blb1 wl2 q3_2  qb3_2  vdd avss vss sram_cell
X3_3 bl2  blb2 wl2 q3_3  qb3_3  vdd avss vss sram_cell
X3_4 bl3  blb3 wl2 q3_4  qb3_4  vdd avss vss sram_cell
X3_5 vdd  vdd  wl2 q3_5  qb3_5  vdd avss vss sram_cell

* live row 3
X4_0 vdd  vdd  wl3 q4_0  qb4_0  vdd avss vss sram_cell
X4_1 bl0  blb0 wl3 q4_1  qb4_1  vdd avss vss sram_cell
X4_2 bl1  blb1 wl3 q4_2  qb4_2  vdd avss vss sram_cell
X4_3 bl2  blb2 wl3 q4_3  qb4_3  vdd avss vss sram_cell
X4_4 bl3  blb3 wl3 q4_4  qb4_4  vdd avss vss sram_cell
X4_5 vdd  vdd  wl3 q4_5  qb4_5  vdd avss vss sram_cell

* dummy row
X5_0 vdd  vdd  vss q5_0  qb5_0  vdd avss vss sram_cell
X5_1 bl0  blb0 vss q5_1  qb5_1  vdd avss vss sram_cell
X5_2 bl1  blb1 vss q5_2  qb5_2  vdd avss vss sram_cell
X5_3 bl2  blb2 vss q5_3  qb5_3  vdd avss vss sram_cell
X5_4 bl3  blb3 vss q5_4  qb5_4  vdd avss vss sram_cell
X5_5 vdd  vdd  vss q5_5  qb5_5  vdd avss vss sram_cell
.ends sram_tile
