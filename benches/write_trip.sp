write trip point of the bitcell
* ----------------------------------------------------------------------------
* write_trip.sp  bitline voltage at which a write flips the cell
* ----------------------------------------------------------------------------
* The cell holds a 1 (q high) with its wordline on. blb stays at vdd and bl
* is lowered slowly in a DC sweep that follows the held state until it flips.
* The footer is on, as in a write, with no other read current through it.

Vdd  vdd 0 {vdd}
Vfen fen 0 {vdd}
Vwl  wl  0 {vdd}

* bitlines from the bench supply through the write path's resistance
Vfrac frac 0 1
Bbl   bls  0  v = {vdd} * v(frac)
Rbl   bls  bl 200
Rblb vdd  blb 200

Xcell bl blb wl q qb vdd avss 0 sram_cell
Xfoot avss fen vdd 0 array_footer

.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
save v(bl) v(q) v(qb)
dc Vfrac 1 0 -1m
let diff = v(q) - v(qb)
meas dc trip_bl find v(bl) when diff=0 fall=1
let write_trip_mv = 1000 * trip_bl
echo "write_trip_mv = $&write_trip_mv"
.endc
.end
