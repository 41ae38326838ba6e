# Write driver's lead lost on merging the recovery

## 1. Failure

With the write path and the recovery merged, the written line still fell ahead of the row, but by only 1 ps at sf_cold and 30 ps at tt in the write that follows a read at the minimum cycle plus 10 percent (write bench, provisional minimum-cycle table). The write path alone had led by 106 ps and 121 ps. No write was lost, because the twin-line keepers still held the other line.

## 2. Cause

The drivers' NAND4 took act, which now also carries the stop's reset pull-up and foot. act rose at 0.62 ns after the edge at sf_cold, 0.2 ns after actb fell, and the write-mux gate followed at 0.99 ns, against the row at half supply at 1.16 ns.

## 3. Fix

The drivers take actw, a copy of act of their own (1.2/0.18 and 0.5/0.13 um on actb). The lead is now 155 to 279 ps over the five corners, and the row rises 6 ps later at tt (write bench). The copy idles with its PMOS off and added 0.006 nA per bit of leakage at ff_hot.
