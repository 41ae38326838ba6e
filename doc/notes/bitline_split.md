# Bitline split at sense enable far above the plan

## 1. Failure

The plan puts the split at sense enable near 90 mV at the chosen code, with each trim step adding about 30 percent. The first whole-macro run (`macro` bench, tt, schematic) read back without error but gave a smallest split of 795 mV.

## 2. Cause

A 16-row bitline is light (about 15 fF with the estimated wire), and a cell reads about 30 uA into it at tt, so the line falls by about 2 V/ns. Any gate between the replica detector and sense enable therefore adds about 100 mV of split. The first cut had three inverters in the detector and a NAND3 with a small inverter driving sense enable, about 350 ps in all. The replica bitline, with eight cells and the trim loads behind 2 um switches, was not the limit.

## 3. Fix and what remains

- The detector is one inverter skewed to trip near 0.65 vdd.
- Sense enable is a NAND2 of the detector and a read gate (active and read) that settles long before the replica fires, driving a 6 um inverter.

This brought the smallest split to 356 to 408 mV at tt over the later runs. All sixteen replica cells were tried as well. The replica then fell in under 20 ps and the split moved by only 30 mV from code 1 to code 7, so the trim had almost nothing to trim. The replica now reads eight cells again, and the trim switches are sized with their loads so that every code charges with the same time constant.

The split stays several times the 60 mV row because of the logic delay, so the bitline energy is higher than planned and the trim sets the margin between about 400 mV and the slowest code rather than a split near 90 mV. A lighter sensing path (sense enable taken nearer the detector) or a heavier bitline would be needed to bring the split near the plan.
