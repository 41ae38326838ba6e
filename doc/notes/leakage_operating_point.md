# Leakage bench: the idle operating point stalled at one crossing

## 1. Design

The leakage bench stores a checkerboard, holds the control idle and starts its transient from the operating point of that state, so that avss, the bitlines and every floating node begin settled.

## 2. Failure

At the crossing of the sf models with 1.32 V and 85 C, after the read control was retimed, ngspice's dynamic gmin stepping failed on that operating point and true gmin stepping then ran for over ten minutes without an answer. The crossing runner's first pass recorded no figure there. The same deck had finished in under a minute before the retime, and the sign-off corners were not affected.

## 3. Fix

The leakage deck is run with KLU first, as the macro deck already was, and again with the default solver only where KLU reports that the operating point failed. With KLU the operating point converges by dynamic gmin stepping and the run takes 31 s. The figure at ff_hot is unchanged (0.950 nA per bit, leakage bench, schematic periphery with the extracted bitcell), and the crossing reads 0.283 nA per bit. That crossing is kept as the project row leakage_sf_hot_crossing.
