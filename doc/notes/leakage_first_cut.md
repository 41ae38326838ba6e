# Macro idle leakage: first cut over the limit

## 1. Failure

The `leakage` bench (whole macro, checkerboard stored, clock and ce low) gave 2.16 nA per bit at ff_hot on the first cut, against the specification's 1 nA. A copy of the bench in which every block type has its own supply source gave the split below (schematic, ff_hot, after the avss start fix of the note on the standby operating point).

| Block group             | First cut (nA) | Present (nA) |
|-------------------------|----------------|--------------|
| 14 input registers      | 62             | 41           |
| timing_control          | 55             | 43           |
| sense amplifiers        | 44             | 25           |
| output latches          | 18             | 24           |
| predecoder              | 14             | 12           |
| 17 wordline drivers     | 110 (estimate) | 8            |
| array, replica, bitlines | 114           | 102          |
| total                   | 552            | 255          |

The first-cut wordline figure is an estimate from the off current of seventeen 1.5 um pull-ups; it was changed before the split bench existed.

## 2. Cause

Every node that idles low leaves a PMOS off with full supply across it, and every node that idles high an NMOS. At ff_hot a 1/0.13 um PMOS leaks 4.3 nA and a 1 um NMOS 1.9 nA (`tables/leakage.csv`). The first cut had wide minimum-length pull-ups on the wordline drivers and control drivers, single pull-downs in the registers, an unstacked sense-amplifier foot whose tail idles near vdd, and trim-load devices that leaked from the replica bitline through their switches.

## 3. Fix

- The wordline drivers' pull-ups take their source from a rail that a 5/0.26 um header in `timing_control` switches off between accesses.
- Idle-off PMOS devices are 0.18 um long on the sensing path and 0.26 um elsewhere.
- The register nodes that idle high have stacked pull-downs, and the sense-amplifier foot is a stacked pair.
- The trim loads have source and drain on one node, so an open switch floats and does not leak.
- The standby clamp is weaker (0.3/0.8 um), which raises avss to 0.33 to 0.40 V.

The present figure is 0.997 nA per bit at ff_hot. This meets the limit with almost no margin; the array (0.40 nA per bit) is within its budget and the periphery (0.60 nA per bit) is not.
