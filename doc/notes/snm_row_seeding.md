# Read SNM bench: the row went metastable at one corner

## 1. Design

The read SNM bench sweeps one node of the cell under test while fifteen more cells of its row and eight replica cells are read on the same wordline and footer, so avss carries a whole row of read current. The row holds alternating data, and a sweep whose row cells lose their data prints no curve.

## 2. Failure

The sweeps were DC sweeps, with the row's data seeded by `.nodeset` on q and qb of every cell. At sf, 85 C, 1.08 V the Newton iteration from the seeds did not converge, ngspice fell back on dynamic gmin stepping, and the seeds were lost: every row cell settled at q = qb = 0.52 V. The bench printed its error lines, so `signoff run` reported no value for read_snm there. More Newton iterations (itl1 = 1000), source stepping instead of gmin stepping, KLU and a looser reltol all left the row metastable. With avss tied to ground, or at 27 C, the same seeds converged; the row is not unstable, its SNM at that point is 213 mV.

## 3. Fix

The sweeps are now slow transient ramps of the forcing source (1 mV/ns, one point per 2 mV), with the high node of every row cell held by `.ic` at the operating point and released at the start of the ramp. A held node cannot end up metastable, and the row is still checked for lost data over the whole ramp. The ramp reads SNM 0.75 mV high at 5 mV/ns and 0.19 mV high at 1.25 mV/ns against the DC sweep (typical, 85 C, 1.08 V), so 1 mV/ns is within 0.2 mV of static. The supply-spread bench uses the same sweep. Runs: snm at tt and sf_cold, snm_supply at tt (schematic).
