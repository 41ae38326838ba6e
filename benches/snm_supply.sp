bitcell read SNM at three supplies
* ----------------------------------------------------------------------------
* snm_supply.sp  read SNM of the bitcell at 1.08, 1.20, 1.32 V
* ----------------------------------------------------------------------------

.param rbl    = 100
.param rdrive = 200

* ============================================================================
* Supply, wordline and footer
* ============================================================================

Vdd   vdd  0    {vdd}
Rwl   vdd  wl   {rdrive}
Rfen  vdd  fen  {rdrive}
Xfoot avss fen vdd 0 array_footer

* ============================================================================
* Cell under test
* ============================================================================

Xdut  bl   blb  wl q    qb   vdd avss 0 sram_cell
Rbl   vdd  bl   {rbl}
Rblb  vdd  blb  {rbl}

* Each forcing source is connected in turn by altering its series resistor
* from 1 Tohm to 1 mohm, because a source cannot be removed between sweeps.
* The sources ramp at 1 mV/ns past the highest supply. Against a DC sweep
* at typical, 85 C, 1.08 V, the SNM read from this ramp is 0.75 mV high at
* 5 mV/ns and 0.19 mV high at 1.25 mV/ns, so at 1 mV/ns it is within 0.2 mV.
Vfq   fq   0    pwl(0 0 1500n 1.5)
Rfq   fq   q    1e12
Vfqb  fqb  0    pwl(0 0 1500n 1.5)
Rfqb  fqb  qb   1e12

* ============================================================================
* Rest of the row
* ============================================================================
* Fifteen accessed cells and the replica column share the wordline and the
* footer, so avss carries a whole row of read current.

Xcell1  bl1  blb1  wl q1  qb1  vdd avss 0 sram_cell
Xcell2  bl2  blb2  wl q2  qb2  vdd avss 0 sram_cell
Xcell3  bl3  blb3  wl q3  qb3  vdd avss 0 sram_cell
Xcell4  bl4  blb4  wl q4  qb4  vdd avss 0 sram_cell
Xcell5  bl5  blb5  wl q5  qb5  vdd avss 0 sram_cell
Xcell6  bl6  blb6  wl q6  qb6  vdd avss 0 sram_cell
Xcell7  bl7  blb7  wl q7  qb7  vdd avss 0 sram_cell
Xcell8  bl8  blb8  wl q8  qb8  vdd avss 0 sram_cell
Xcell9  bl9  blb9  wl q9  qb9  vdd avss 0 sram_cell
Xcell10 bl10 blb10 wl q10 qb10 vdd avss 0 sram_cell
Xcell11 bl11 blb11 wl q11 qb11 vdd avss 0 sram_cell
Xcell12 bl12 blb12 wl q12 qb12 vdd avss 0 sram_cell
Xcell13 bl13 blb13 wl q13 qb13 vdd avss 0 sram_cell
Xcell14 bl14 blb14 wl q14 qb14 vdd avss 0 sram_cell
Xcell15 bl15 blb15 wl q15 qb15 vdd avss 0 sram_cell

Rbl1   vdd bl1   {rbl}
Rblb1  vdd blb1  {rbl}
Rbl2   vdd bl2   {rbl}
Rblb2  vdd blb2  {rbl}
Rbl3   vdd bl3   {rbl}
Rblb3  vdd blb3  {rbl}
Rbl4   vdd bl4   {rbl}
Rblb4  vdd blb4  {rbl}
Rbl5   vdd bl5   {rbl}
Rblb5  vdd blb5  {rbl}
Rbl6   vdd bl6   {rbl}
Rblb6  vdd blb6  {rbl}
Rbl7   vdd bl7   {rbl}
Rblb7  vdd blb7  {rbl}
Rbl8   vdd bl8   {rbl}
Rblb8  vdd blb8  {rbl}
Rbl9   vdd bl9   {rbl}
Rblb9  vdd blb9  {rbl}
Rbl10  vdd bl10  {rbl}
Rblb10 vdd blb10 {rbl}
Rbl11  vdd bl11  {rbl}
Rblb11 vdd blb11 {rbl}
Rbl12  vdd bl12  {rbl}
Rblb12 vdd blb12 {rbl}
Rbl13  vdd bl13  {rbl}
Rblb13 vdd blb13 {rbl}
Rbl14  vdd bl14  {rbl}
Rblb14 vdd blb14 {rbl}
Rbl15  vdd bl15  {rbl}
Rblb15 vdd blb15 {rbl}

* replica column, eight of whose cells are read with every row and share the footer
Xrep0  rbl vdd wl rq0  vdd vdd avss 0 sram_cell
Xrep1  rbl vdd wl rq1  vdd vdd avss 0 sram_cell
Xrep2  rbl vdd wl rq2  vdd vdd avss 0 sram_cell
Xrep3  rbl vdd wl rq3  vdd vdd avss 0 sram_cell
Xrep4  rbl vdd wl rq4  vdd vdd avss 0 sram_cell
Xrep5  rbl vdd wl rq5  vdd vdd avss 0 sram_cell
Xrep6  rbl vdd wl rq6  vdd vdd avss 0 sram_cell
Xrep7  rbl vdd wl rq7  vdd vdd avss 0 sram_cell
Xrep8  rbl vdd 0  rq8  vdd vdd avss 0 sram_cell
Xrep9  rbl vdd 0  rq9  vdd vdd avss 0 sram_cell
Xrep10 rbl vdd 0  rq10 vdd vdd avss 0 sram_cell
Xrep11 rbl vdd 0  rq11 vdd vdd avss 0 sram_cell
Xrep12 rbl vdd 0  rq12 vdd vdd avss 0 sram_cell
Xrep13 rbl vdd 0  rq13 vdd vdd avss 0 sram_cell
Xrep14 rbl vdd 0  rq14 vdd vdd avss 0 sram_cell
Xrep15 rbl vdd 0  rq15 vdd vdd avss 0 sram_cell
Rrbl   vdd rbl   {rbl}

* Alternating data, odd cells hold 0. The row is seeded by holding its high
* nodes at the operating point of each sweep; a DC sweep seeded by .nodeset
* left the row metastable where its operating point fell back on gmin
* stepping. The cell under test is set by its forcing source alone.
.ic v(qb1)={vdd}  v(q2)={vdd}   v(qb3)={vdd}  v(q4)={vdd}   v(qb5)={vdd}
.ic v(q6)={vdd}   v(qb7)={vdd}  v(q8)={vdd}   v(qb9)={vdd}  v(q10)={vdd}
.ic v(qb11)={vdd} v(q12)={vdd}  v(qb13)={vdd} v(q14)={vdd}  v(qb15)={vdd}

* ============================================================================
* Butterfly sweeps
* ============================================================================

.control
set num_threads=1
save vdd fq fqb q qb q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8
+ q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 q15 qb15

* Tags and supplies are quoted so that ngspice keeps them as strings, and
* the indices live in the const plot so that they survive each new plot.
set tags     = ( "1p08" "1p20" "1p32" )
set supplies = ( "1.08" "1.20" "1.32" )
set forced   = ( "q" "qb" )
set other    = ( "qb" "q" )
setplot const
let index = 0

repeat 3
  let index = index + 1
  set tag    = "$tags[$&index]"
  set supply = "$supplies[$&index]"
  alter vdd dc = $supply
  * the ramp reaches the supply after supply / 1 mV/ns; a 2 ns step is 2 mV
  let tstop = $supply / 1e6
  set tstop = $&tstop

  * one side of the cell forced in each pass, q and then qb
  let side = 0
  repeat 2
    let side = side + 1
    set f = "$forced[$&side]"
    set o = "$other[$&side]"
    alter rfq = 1e12
    alter rfqb = 1e12
    alter rf{$f} = 1m
    tran 2n $tstop 0 2n
    let lost = 0
    foreach n 1 3 5 7 9 11 13 15
      if vecmax(v(q$n) - v(qb$n)) > -$supply/2
        let lost = lost + 1
      end
    end
    foreach n 2 4 6 8 10 12 14
      if vecmin(v(q$n) - v(qb$n)) < $supply/2
        let lost = lost + 1
      end
    end
    if lost = 0
      linearize f{$f} {$o}
      setscale f{$f}
      wrdata vtc_{$f}_{$tag}.dat {$o}
    else
      echo "error: row cells lost their data with $f forced at $supply V"
    end
  end
end
.endc

.end
