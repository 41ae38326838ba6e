# Retimed read control: targets missed

## 1. Result

The retimed control (see the design note "Retimed read control") meets every locked row that it was measured against, and brings the access time at ss_cold from 3.00 ns to 2.26 ns. Four of its design targets were missed after more than three recorded attempts. The figures below come from the macro and leakage benches through `signoff sim` (extracted bitcell, every other block schematic) and, where marked, from `make groups`, which runs the same decks with one supply per block group.

| Target                                           | Goal          | Best attempt        | Final            |
|--------------------------------------------------|---------------|---------------------|------------------|
| Leakage per bit, ff_hot                          | 0.92 nA       | 0.950 nA (final)    | 0.950 nA         |
| Energy per read, tt                              | 2.2 pJ        | 2.474 pJ (attempt 3)| 2.488 pJ         |
| Wordline fall after the detector, tt             | 0.15 ns       | 0.17 ns (attempt 1) | 0.28 ns          |
| Low bitline's fall after sense enable, worst     | 150 mV        | 58 mV (attempt 3)   | 181 mV (tt)      |

## 2. Attempts

Each attempt is one change of the control and the blocks around it, measured at tt for timing and energy and at ff_hot for leakage. Attempt 1 used the array's estimated wire loads. Attempts 2 to 4 used the extracted tile's loads with the schematic bitcell, except the macro bench's figure of attempt 3, and attempts 5 to 7 the extracted bitcell as well, which adds about 0.1 pJ per read.

| Attempt | Change                                                        | Leakage (nA/bit) | Energy (pJ) | Wordline half (ns) | Detector to wordline fall (ns) |
|---------|---------------------------------------------------------------|------------------|-------------|--------------------|--------------------------------|
| 1       | rail-driven wordline, fast registers and NOR2 predecoder      | 1.148            | 2.346       | 0.72               | 0.17                           |
| 2       | stop gated by rdact, 0.26 um path drivers, replica row stage  | 1.023            | 2.359       | 0.87               | 0.19                           |
| 3       | 0.26 um sense-enable, predecoder and register pull-ups        | 0.966            | 2.474 (macro) | 0.85             | 0.21                           |
| 4       | sense-enable driver and predecoder back at 0.18 um            | 0.984            | 2.367       | 0.82               | 0.20                           |
| 5       | stop on its own NAND2, 10 um rail header, 4 um rail pull-down | 0.995            | 2.565       | 0.81               | 0.20                           |
| 6       | 8 um header, 1 um rail pull-down                              | 0.966            | 2.522 (macro) | 0.84             | 0.22                           |
| 7       | no rail pull-down, register slave back to earlier widths      | 0.950            | 2.488 (macro) | 0.80             | 0.28                           |

The energy of attempts 3, 6 and 7 is the macro bench's `read_energy_pj`; the rest are the sums of `make groups`. Timing is from the stage table of `make groups` (read of row 9 at code 1).

## 3. Reasons

Leakage. The retimed path's own drivers idle off with full supply across them (pcb, fen, the rail header, actb and the slave NOR), about 20 nA at ff_hot, and the cuts found off the path were taken: the weaker footer clamp (8 nA), the replica row's stage, the stop and predecoder gates and longer off-path pull-ups. What is left sits in blocks that are shared with the path. The fourteen registers (40.5 nA) are one cell, so the eight data registers, which only a write needs, cannot be drawn slower than the address registers that set the predecoder's timing. The sense amplifiers (29.9 nA) and output latches (18 to 24 nA) would need slower resolve and q edges.

Energy. With the extracted loads, a selected bitline falls by about 7 mV/ps, and the replica at code 1 fires only when the low bitline is near 0.3 V, so the split at sense enable is 585 mV at tt. That swing is set by the replica's delay, not by the wordline path, and the restore costs about 0.45 pJ whichever path stops the wordline. The faster path costs energy of its own: wlenb carries the rail header's gate and eighteen pull-downs (about 60 fF), and actb carries the wide precharge and footer drivers. The old control, simulated on the same array, reads at 2.34 pJ (`make groups` with the earlier cells). A lower figure needs the replica to fire sooner relative to the bitline, which is a change of the replica column. That lever was estimated once the model was built, and not tried. The restore energy scales with the low bitline's final swing, which is the split at sense enable plus its further fall (585 and 181 mV at tt). Firing the replica early enough to bring the split down to 250 mV would cut the restore from 0.465 pJ to about 0.26 pJ, which still leaves about 2.29 pJ per read. The least split over the corners would fall with it, from 410 mV at code 1 at sf_cold (model bench), so the lever cannot reach 2.2 pJ by itself.

Wordline fall and bitline fall. The detector reaches the wordline through stop, wlenb and each row's pull-down, and without a rail pull-down that pull-down must also discharge the rail through the pass device. Every version with a rail pull-down ended the wordline 0.20 to 0.22 ns after the detector and kept the bitline's further fall at 58 to 105 mV, but the last of them read at 2.52 pJ, above the 2.5 pJ row, so the slower fall was kept.
