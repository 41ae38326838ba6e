# Output latch clear path

## 1. Problem

The first output latch was a NOR set-reset pair with an inverter from stateb driving q. A read of 0 had to flip the latch before q could fall. doutb pulled state low, stateb then rose through the two stacked PMOS of the reset gate, and only then did the inverter pull q low. The clear was therefore a stage longer than the set, and through the weakest devices of the cell.

## 2. Fix

q is now NOR(stateb, doutb). doutb pulls q low directly, and a set still reaches q through stateb in two stages. The latch itself keeps its structure, with narrower PMOS stacks, which are now off the path to q, and 0.3 um input NMOS.

The delays below are from sae at 50% to q at 50% in a transient of two reads (a 1, then a 0) with a 60 mV split, run outside the project's benches at nominal process.

| Corner  | First version, set (ns) | First version, clear (ns) | Present, set (ns) | Present, clear (ns) |
|---------|-------------------------|---------------------------|-------------------|---------------------|
| tt      | 0.41                    | 0.56                      | 0.32              | 0.31                |
| ss_cold | 0.60                    | 0.81                      | 0.49              | 0.48                |

## 3. Cost

The 1.5 um PMOS pair of the output gate raises the latch's idle current at ff_hot from 1.5 to 1.6 nA to 2.2 to 2.3 nA, depending on the stored value.
