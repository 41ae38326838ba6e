# Whole-macro benches: operating point held avss at 0 V

## 1. Failure

The first `leakage` and `macro` benches started every cell with `.ic` on both q and qb. The low node of each cell was held at 0 V during the operating point, and through the cell's on driver it held avss at about 9 mV instead of the clamp level of about 0.4 V. The leakage bench then read the array at full leakage, and the macro bench's first read did not start from standby at all.

## 2. Fix

Only the high node of each latch is held, at vdd, which is exact because a pull-up holds it there. The low node is node-set to 0 V and settles where its pull-down leaves it. With this start avss is 0.40 V at ff_hot in the leakage bench, as in the `standby` bench. A start with `.nodeset` on both nodes was tried as well; the operating point then needed gmin stepping and left 128 cells between their states.
