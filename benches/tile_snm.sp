read SNM of a live cell in the drawn tile
* ----------------------------------------------------------------------------
* tile_snm.sp  read SNM of the tile's inner live cell
* ----------------------------------------------------------------------------

.param rbl    = 100
.param rdrive = 200

* The footer is not part of the tile, so avss is held at the largest rise
* that a row read causes through it: 44 mV in the snm bench (schematic, ff,
* 1.32 V, 85 C, highest of the five corners at 1.08 and 1.32 V, -20 and 85 C).
.param avss_read = 0.045

* ============================================================================
* Supply, wordlines and array source
* ============================================================================

Vdd   vdd  0    {vdd}
Vavss avss 0    {avss_read}
Rwl1  vdd  wl1  {rdrive}
Vwl0  wl0  0    0
Vwl2  wl2  0    0
Vwl3  wl3  0    0

* ============================================================================
* Tile
* ============================================================================
* Live row 1 is read. Its bitlines are clamped to vdd through the same
* 100 ohm as in the snm bench, so both benches read under the same disturb.

Xtile bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 q qb vdd avss 0 sram_tile
Rbl0  vdd  bl0  {rbl}
Rblb0 vdd  blb0 {rbl}
Rbl1  vdd  bl1  {rbl}
Rblb1 vdd  blb1 {rbl}
Rbl2  vdd  bl2  {rbl}
Rblb2 vdd  blb2 {rbl}
Rbl3  vdd  bl3  {rbl}
Rblb3 vdd  blb3 {rbl}

* forcing sources, connected in turn as in the snm bench
Vfq   fq   0    pwl(0 0 1500n 1.5)
Rfq   fq   q    1e12
Vfqb  fqb  0    pwl(0 0 1500n 1.5)
Rfqb  fqb  qb   1e12

* ============================================================================
* Butterfly sweeps
* ============================================================================

.control
set num_threads=1
save fq fqb q qb

let top = @vdd[dc]
let tstop = top / 1e6
set tstop = $&tstop

set forced = ( "q" "qb" )
set other  = ( "qb" "q" )
setplot const
let side = 0

repeat 2
  let side = side + 1
  set f = "$forced[$&side]"
  set o = "$other[$&side]"
  alter rfq = 1e12
  alter rfqb = 1e12
  alter rf{$f} = 1m
  tran 2n $tstop 0 2n
  linearize f{$f} {$o}
  setscale f{$f}
  wrdata vtc_{$f}.dat {$o}
end
.endc

.end
