* ----------------------------------------------------------------------------
* replica_column.spice  replica bitline, trim loads and detector
* ----------------------------------------------------------------------------
* Eight of the sixteen cells are read together, so the replica bitline falls
* eight times faster than a real one. The cells have qb tied high and hold a
* 0 on the replica side for good. With all sixteen the replica took under
* 20 ps at tt, too little of the sense delay for the trim to move the split.
.subckt replica_column rwl pcb arm trim0 trim1 trim2 det vdd avss vss

* ============================================================================
* Replica cells
* ============================================================================

XR0  rbl vdd rwl rq0  vdd vdd avss vss sram_cell
XR1  rbl vdd rwl rq1  vdd vdd avss vss sram_cell
XR2  rbl vdd rwl rq2  vdd vdd avss vss sram_cell
XR3  rbl vdd rwl rq3  vdd vdd avss vss sram_cell
XR4  rbl vdd rwl rq4  vdd vdd avss vss sram_cell
XR5  rbl vdd rwl rq5  vdd vdd avss vss sram_cell
XR6  rbl vdd rwl rq6  vdd vdd avss vss sram_cell
XR7  rbl vdd rwl rq7  vdd vdd avss vss sram_cell
XR8  rbl vdd vss rq8  vdd vdd avss vss sram_cell
XR9  rbl vdd vss rq9  vdd vdd avss vss sram_cell
XR10 rbl vdd vss rq10 vdd vdd avss vss sram_cell
XR11 rbl vdd vss rq11 vdd vdd avss vss sram_cell
XR12 rbl vdd vss rq12 vdd vdd avss vss sram_cell
XR13 rbl vdd vss rq13 vdd vdd avss vss sram_cell
XR14 rbl vdd vss rq14 vdd vdd avss vss sram_cell
XR15 rbl vdd vss rq15 vdd vdd avss vss sram_cell

* rwl matched to a real row: 16 more access gates, half facing a stored 0 and
* half a stored 1, as the cells' own. Drawn with the drain on rwl, they
* loaded it with a junction only, and the replica row rose about 5 ps early
* at tt.
XRWG  vss rwl vss vss sg13_lv_nmos w=1.60u l=0.13u
XRWGB vdd rwl vdd vss sg13_lv_nmos w=1.60u l=0.13u

* row and column wire of the extracted tile, set by scripts/make_array.py;
* the coupling to the next column's bitline goes to vss, and that to the
* replica's own blb to vdd, where the replica cells tie it
CRWL  rwl vss 0.640f
CRBL  rbl vss 0.144f
CRBLB rbl vdd 0.000f

* ============================================================================
* Column periphery copy
* ============================================================================

* Precharge, with a second device that holds the line at vdd until the
* access is armed. The precharge is sized for the code-7 load, which it
* restores to 0.9 vdd within 0.25 ns at ss_cold. The line carries a real
* line's drains: 1.9 um of PMOS with the two precharge devices (precharge,
* equalizer, read mux and keeper), the write mux and half-select clamp as an
* NMOS junction only so that it does not leak, and the twin keeper's gate.
XPRE rbl pcb vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XPRA rbl arm vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPDM rbl vdd vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XNDM rbl vss rbl vss sg13_lv_nmos w=1.10u l=0.13u
XPKG vdd rbl vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* ============================================================================
* Trim loads
* ============================================================================
* Each step adds about 30 percent of the base load as access-device drains,
* which track the real bitline's own junctions over the corners. The
* switches are PMOS, so a load sits at vdd with the line and joins it from
* the first millivolt of its fall; NMOS switches left their loads a
* threshold low, so a load joined only near the detector's trip and a step
* moved sense enable by a few picoseconds. Switch widths follow the loads,
* so every load charges with the same time constant and the codes stay in
* order. The load devices have source and drain on one node.

* trim inverters, static
XTI0P trimb0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XTI0N trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XTI1P trimb1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XTI1N trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XTI2P trimb2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XTI2N trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u

XT0S rbl trimb0 t0 vdd sg13_lv_pmos w=1.00u l=0.13u
XT0L t0  vss    t0 vss sg13_lv_nmos w=6.00u  l=0.13u ng=6
XT1S rbl trimb1 t1 vdd sg13_lv_pmos w=2.00u l=0.13u
XT1L t1  vss    t1 vss sg13_lv_nmos w=12.0u  l=0.13u ng=12
XT2S rbl trimb2 t2 vdd sg13_lv_pmos w=4.00u l=0.13u
XT2L t2  vss    t2 vss sg13_lv_nmos w=24.0u  l=0.13u ng=24

* An open load is held at vdd, so its switch sees no voltage and does not
* leak; a floating load drifts to ground through its junctions, and its
* switch then leaks with full supply across it.
XT0H t0  trim0  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XT1H t1  trim1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XT2H t2  trim2  vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* ============================================================================
* Detector
* ============================================================================

* one inverter skewed to trip at about 0.65 vdd; it drives only the control's
* arming, stop and sense-enable gates and its write chain
XPD1 det rbl vdd vdd sg13_lv_pmos w=2.00u l=0.18u
XND1 det rbl vss vss sg13_lv_nmos w=0.30u l=0.13u
.ends replica_column
