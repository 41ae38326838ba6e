# Planted cell fault: a width exchange that moved nothing

## 1. Design

The cell fault planted for the faults check is a slip that a designer could make in `sram_cell`: two device widths exchanged. It must make a bitcell row fail at some corner.

## 2. Failure

The first patch exchanged the pull-up and access widths (pull-ups 0.20 um, access devices 0.15 um). It moved the worst read SNM from 155.13 to 154.95 mV (ff_hot, 85 C, 1.08 V) and the worst write trip from 341.3 to 339.2 mV (ss_cold), so no row failed (snm and write_trip benches, all five corners, schematic cell). An operating-point deck at tt with 1.2 V on gate and drain showed why: a 0.15/0.13 um sg13_lv NMOS carries 82 uA and a 0.20/0.13 um one 88 uA, only 7 percent more for a third more width, against 160 uA at 0.42 um. Near minimum width the NMOS current hardly follows the drawn width, so the cell ratio is about 1.8 in current where the drawn widths give 2.1.

## 3. Fix

The planted fault exchanges the driver and access widths (drivers 0.20 um, access devices 0.42 um), which puts the cell ratio below one. The read_snm row then fails at the fast corners (39.2 mV at ff, 85 C, 1.32 V, schematic cell). The narrow-width behaviour also means that the access width is a weak lever on SNM in this kit; the driver width is the strong one.

## 4. Second failure

Once the macro configuration simulated the extracted bitcell, the same patch, which changed only `cells/sram_cell.spice`, no longer reached any simulation, and the CI run's faults check reported that no item of spec:read_snm went from pass to fail. The patch now makes the slip alike in the schematic and in `scripts/draw_tile.py`, as a designer who edited both views would, and the fault rebuilds the layout with `make tile`. The cell still matches its layout, and the read_snm row fails at 39.24 mV (snm bench, ff, 85 C, 1.32 V, extracted cell).
