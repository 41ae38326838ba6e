# Retimed read control

## 1. Design

The active flop's slave drives actb, and actb drives the precharge gate pcb, the footer gate fen and, through act, everything off the wordline path. The wordline enable wlenb is a NAND3 of pcb, fen and stop, so the wordline still waits for precharge release and the footer gate. wlenb drives the wordline rail, which is the source of every driver's pass PMOS, and each driver's pull-down. A row's pass gate is its select, a NAND2 of the predecoder outputs, and the predecoder is one NOR2 per output, fed by register outputs taken from the slave. The replica row is a driver's output stage with its pass gate tied on.

On a read, stop (a NAND2 of the detector and rdact) ends the wordline two stages after the detector. Sense enable is the detector ANDed with rdact. pcb is a NAND2 of actb and the inverse of sense enable, so precharge, the sense amplifiers' own included, returns only after the active state has cleared and sense enable has fallen. The clear is still the delayed detector ANDed with the active state, and it ends a write.

## 2. The replica row rose before the selected row

The first retime was simulated with the previous registers and predecoder (macro bench pattern, tt, schematic). The rail rose at about 0.55 ns, but the predecoder settled only at 0.63 to 0.65 ns, because the registers and predecoder were drawn for leakage. The replica row, which is always selected, rose with the rail, while the selected row waited for its select, so the detector fired 0.01 ns after the selected wordline reached half supply. The read still worked because the split at this array's bitline load is several hundred millivolts, but the replica no longer tracked the row.

The register's q is now taken from the slave node, a stage sooner than through qb, and the predecoder is a single NOR2, which brought the predecoder to 0.49 to 0.58 ns over the later attempts. At ss_cold the predecoder (0.85 to 0.88 ns) still settles with wlenb (0.88 ns), so there the selected row waits for its select. The wordline of the row read before (row 6) stays below 30 mV while the next row rises, at every run of the stage table.

## 3. The first retime leaked 1.15 nA per bit

The first retime measured 293.8 nA at ff_hot (1.148 nA per bit, schematic), against 255.8 nA before it. A transient with every device's drain current saved showed that most of the rise came from gates that idle with one input high, which leaves a single off device with full supply across it instead of a stack.

| Device                                         | Off current at ff_hot |
|------------------------------------------------|-----------------------|
| stop = nand(det, rd), 3 um pull-down, rd high  | 7.2 nA                |
| slave NOR, 1.2/0.13 um pull-up, s high         | 4.2 nA                |
| predecoder NOR2, 2/0.18 um pull-up, four outputs | 2.0 to 2.3 nA each  |
| replica row's select NAND2, both inputs high   | 3.2 nA                |

stop is now gated by rdact, which is low between accesses, so both of its pull-downs idle off. The replica row lost its select NAND, the slave NOR and the predecoder pull-ups are 0.18 um long, and the wide path drivers (pcb, fen, the rail header) are 0.26 um long. The footer clamp was made weaker at the same time (see the design note "Array footer: first cut missed the read and leakage budgets" for the clamp's role), which raised the standby avss to 345 to 462 mV and took 8 nA off the array at ff_hot. The sense amplifiers' output PMOS are 1.2/0.4 um instead of 1.5/0.3 um, which takes about 4 nA off at ff_hot and lengthens the resolve time of the `sa_offset` bench from 144 ps to 173 to 184 ps at tt and from 227 ps to 259 to 283 ps at ss_cold (30 samples each). The offset sigma stays at 7.4 to 7.6 mV.

## 4. The rail cost read energy

With a 4 um pull-down of its own, the rail swung fully on every read and the pull-down fought the 8 to 10 um header while wlenb fell. The control and wordline groups then took 0.68 pJ per read at tt, against 0.40 pJ before the retime, and the whole read rose to 2.57 pJ (macro bench pattern, tt, extracted bitcell), above the 2.5 pJ row. A 1 um pull-down still gave 2.52 pJ. The rail now has no pull-down, and the registers' slave and clock devices are back at their earlier widths: each driver's own pull-down on wlenb ends the wordline, and the rail follows the selected row down to a PMOS threshold. The read is then 2.49 pJ, but the wordline falls 0.28 ns after the detector instead of 0.22 ns, so the low bitline falls a further 181 mV after sense enable instead of 105 mV (see the design note "Retimed read control: targets missed").
