# Standby operating point: unseeded cells went metastable

## 1. Design

The standby bench takes avss from a DC operating point of the whole array with the footer off, and then sweeps one more cell on the same avss for its hold SNM. The checkerboard has to be present in that operating point, because the settled avss takes microseconds at ff_hot and far longer at the cold corners, so a transient cannot reach it.

## 2. Failure

A plain `op` in ngspice does not read `.ic`, so the states were seeded with `.nodeset`. With only the q node of each cell seeded, an access deck built on the same array and footer needed dynamic gmin stepping for its operating point at ss_cold, sf_cold and fs_hot. The seeds were lost on the way, and at fs_hot every cell settled at q = qb = 1.03 V with avss at 0.75 V. ngspice reported no error, and avss looked like a plausible standby bias.

## 3. Fix

Both q and qb of every cell are seeded, after which the operating point converges without gmin stepping at all five corners. The deck also counts the cells that hold their seeded state by at least half of vdd - avss, and prints no `avss_mv` unless all 273 do. A vector that is missing leaves an ngspice `let` at its old value, so the margin of each cell is unset before it is computed, and a missing node shortens the count instead of passing.
