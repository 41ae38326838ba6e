# Replica and recovery

## 1. Design

The replica column serves reads alone. Its row enable is nand(pcb, fen, rd), so a write leaves the replica bitline at vdd and the detector low, and the row is nor(rwlenb, armb, det), so the detector ends it directly instead of through the stop. The replica precharge is 1.0 um, sized for the code-7 load.

The stop is held until the active state ends, in reads and writes alike. A read sets it from the detector and a write from detw, which now times from the wordline rail (design note "Write integrity"). It is reset by act, one gate after actb rises, through a 2.0 um pull-up on stopb and a 2.0 um foot shared by the hold and write terms. The read term needs no foot because rdarm falls with the clear. The detector's fall therefore gates only the arming of the next access.

The clear is stopd and arm. It follows the precharge's return by one gate and ends one gate after the disarm, two gates before the stop itself falls. clrb rises only after arm has fallen, so rdarm cannot return while the detector is still high and fire sense enable a second time. The flop's clear pull-down on sb is 1.2 um, and the stopd chain and clear stages were widened where they sit on the recovery path.

The changed devices are listed in the table below (W/L in um).

| Device      | Before          | After              | Reason                                                  |
|-------------|-----------------|--------------------|---------------------------------------------------------|
| XPRW1       | stop, 3.0/0.13  | det, 3.0/0.13      | replica row ends at the detector                        |
| XNRW3       | stop, 1.0/0.13  | det, 0.8/0.13      | replica row ends at the detector                        |
| XPW0, XNW1  | none            | rd, 0.3 and 2.0    | replica row for reads only                              |
| XNW2, XNW3  | 1.5/0.13        | 2.0/0.13           | third device in the enable's stack                      |
| XPTC        | none            | act, 2.0/0.13      | stop reset one gate after the disarm                    |
| XPT5        | arm, 1.2/0.13   | removed            | covered by XPTC                                         |
| XNT5        | arm, 0.3/0.13   | act foot, 2.0/0.13 | reset cuts the hold and write terms                     |
| XNT9, XNTA  | 1.0/0.13        | 1.5/0.13           | write term in series with the foot                      |
| XPTB, XNTB  | 0.6/0.18, 0.3   | 0.8/0.18, 1.0      | stop edges                                              |
| XPK1, XNK1  | stop            | removed            | clear from stopd and arm                                |
| XPK4, XNK4  | none            | arm, 1.0 and 1.5   | clear ends one gate after the disarm                    |
| XPK3, XNK3  | 0.6/0.18, 0.5   | 1.2/0.18, 1.0      | clear edges                                             |
| XNS2        | 0.6/0.13        | 1.2/0.13           | flop clear                                              |
| XPA2, XNA2  | 0.45/0.26, 0.5  | 0.6/0.26, 1.0      | act carries the reset pull-up and foot                  |
| XND1        | 0.15/0.13       | 0.2/0.13           | rd carries the replica enable                           |
| XNQ3        | 0.15/0.13       | 0.6/0.13           | write arming falls with the disarm                      |
| XNP2        | 1.0/0.13        | 1.5/0.13           | precharge returns on a sharper stopd                    |
| XPD2 to XND5| 0.3 to 0.6      | 0.45 to 1.2        | stopd 0.36 ns after the stop at ss_cold, fast fall      |
| XPRE        | 0.6/0.13        | 1.0/0.13           | code-7 restore                                          |

## 2. Events

The events below are from the pin-timing pattern at code 7 with a 6 ns period, in ns after the clock edge at the pin. The read is the read-back of the written row.

| Event                          | ss_cold read | ss_cold write | tt read    | tt write   |
|--------------------------------|--------------|---------------|------------|------------|
| Replica row up                 | 1.07         | not raised    | 0.71       | not raised |
| Selected row up                | 1.42         | 1.41          | 0.96       | 0.96       |
| Detector                       | 1.46         | none          | 0.96       | none       |
| Replica row down               | 1.65         | not raised    | 1.08       | not raised |
| Sense enable                   | 1.67         | none          | 1.10       | none       |
| Stop                           | 1.68         | 1.91          | 1.11       | 1.29       |
| Selected row down              | 1.83         | 2.08          | 1.20       | 1.39       |
| Precharge returns (pcb falls)  | 2.33         | 2.56          | 1.55       | 1.73       |
| Replica bitline at 0.9 vdd     | 2.55         | at vdd        | 1.99       | at vdd     |
| Sense enable falls             | 2.63         | none          | 1.73       | none       |
| Clear falls                    | 2.71         | 2.94          | 1.79       | 1.97       |
| Stop falls                     | 2.72         | 2.93          | 1.80       | 1.96       |
| Detector falls                 | 3.07         | none          | 2.01       | none       |

Before the change, at ss_cold, the clear fell 4.03 ns after a read's edge and 4.75 ns after a write's. Sense enable now lasts 0.96 ns at ss_cold, against 0.49 ns that the amplifier and output latch take from sense enable to q (design note "Output latch clear path").

## 3. Attempts

Each attempt was measured with the pin-timing pattern at code 7, ss_cold, 6 ns period, in ns after the edge; the last column is a run of the whole pattern at a shorter period. Attempts 1 to 6 still had the replica discharged in a write and the write stop taken from the detector through six inverters. Their failures are described in the note "Replica and recovery: failures met".

| Attempt | Change                                                                 | Read clear falls | Write clear falls | Split, code 7 (mV) | Short-period run             |
|---------|------------------------------------------------------------------------|------------------|-------------------|--------------------|------------------------------|
| 0       | before the change                                                      | 4.03             | 4.75              | 299                | 4.660 ns minimum (table)     |
| 1       | replica row on the detector, arm reset on stopb, wider stop and clear  | 3.14             | 3.77              | 380                | none                         |
| 2       | actb driver back to 2.0 um, shorter stopd                              | 2.87             | 3.49              | 346                | 3.2 ns, read after write lost |
| 3       | stop terms on one arm foot                                             | 2.80             | 3.27              | 430                | none                         |
| 4       | reset and foot on act, read term without foot                          | 2.68             | 3.30              | 358                | 3.0 ns, read after write lost |
| 5       | detector and write term resized                                        | 2.67             | 3.23              | 340                | none                         |
| 6       | clear from stop, stopd and arm                                         | 2.57             | 3.13              | 344                | 3.0 ns, read after write lost |
| 7       | write stop from the rail, replica for reads only, clear from stopd and arm | 2.51         | 2.74              | 278                | 3.2 ns works                 |
| 8       | idle-off pull-ups at 0.18 um for leakage                               | 2.71             | 2.94              | 278                | 2.9 ns works                 |

## 4. Results

The minimum cycle below is the pin-timing bench's `min_cycle_code*_ns` (read, write, read back, read another row), at the code chosen by the trim on the model and at code 7, with a search resolution of 36 ps at tt and 30 ps at ss_cold. The earlier figures are those of the minimum-cycle table before the change.

| Corner  | Chosen code | Chosen code (ns) | Code 7 (ns) | Before (ns) |
|---------|-------------|------------------|-------------|-------------|
| tt      | 4           | 1.918            | 1.900       | 3.043       |
| ss_cold | 2           | 2.839            | 2.828       | 4.660       |

At sf_cold, fs_hot and ff_hot the pin-timing bench was not run. Single runs of the same pattern at code 7 read and wrote correctly at 3.2 ns (sf_cold, fs_hot) and at 6.0 and 2.4 ns (ff_hot). In every failing run of the search the read after the write was lost, because the write's clear had not yet ended at its edge.

The macro bench gives the figures below.

| Figure                       | tt     | ss_cold |
|------------------------------|--------|---------|
| readback_errors              | 0      | 0       |
| disturbed_cells              | 0      | 0       |
| chosen_code                  | 4      | 2       |
| split_chosen_mv              | 186.3  | 173.1   |
| split_code7_mv               | 286.0  | 294.3   |
| access_ns                    | 1.456  | 2.219   |
| wordline_fall_ps             | 94.7   | 161.2   |
| bitline_overshoot_mv         | 245.5  | 246.9   |
| read_energy_pj               | 2.274  | 1.793   |
| write_energy_pj              | 1.910  | 1.484   |

Leakage at ff_hot is 0.965 nA per bit (leakage bench), against 0.947 nA with the control of the write path alone. The first version of this change leaked 1.023 nA per bit, because the stop, stopd and clear pull-ups that idle off had been widened at 0.13 um; they are 0.18 um long again. The powerup bench at tt gives no start-up failure, and the model bench at tt chooses code 4 with no march failure.

## 5. Open points

The replica bitline still reaches ground in a read (16 mV at ss_cold). The eight replica cells take it from the detector's trip to ground in about 0.25 ns at ss_cold, while the detector follows the line's half-supply crossing by 0.15 ns and the row falls 0.2 ns after the detector. Ending the row at the detector therefore shortens the time that the line spends at ground but not its swing. A swing of a few hundred millivolts would need a faster detector or fewer replica cells, and both move the split. The restore is off the cycle's critical path, because the detector's fall only arms the next access.

A clock edge that comes before the previous access has cleared is ignored. At 0.8 times the minimum cycle the edge of the write came during the first read's clear, so the write was lost and the array differed from the pattern in 8 cells (pin-timing bench, tt and ss_cold). The macro flags no such edge. The datasheet states the minimum cycle as a hard requirement, and the real-number model leaves a write that comes too soon as an unknown word, so a logic simulation shows it.

## 6. Final circuit

Two changes followed on the merged control: the read arming rdarm was made to reach full level before the detector (design note "Real-number model: split and cycle against the rebuilt control") and the write drivers were given their own copy of act (design note "Write driver's lead lost on merging the recovery"). `make pins` on commit baaf494 then gave the minimum cycle below at the five corners, at the chosen code and code 7.

| Corner  | Chosen code | Chosen code (ns) | Code 7 (ns) | Before (ns) |
|---------|-------------|------------------|-------------|-------------|
| tt      | 2           | 1.951            | 1.945       | 3.043       |
| ss_cold | 1           | 2.879            | 2.871       | 4.660       |
| ff_hot  | 4           | 1.456            | 1.474       | 2.215       |
| sf_cold | 2           | 2.381            | 2.377       | 3.718       |
| fs_hot  | 2           | 1.713            | 1.706       | 2.668       |

The target of 3.2 ns is met at every corner. In every failing run of the searches the read after the write got no sense enable.
