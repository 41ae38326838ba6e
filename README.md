# atalis-sram

atalis-sram is `atalis_sram32x8`, a 32-word by 8-bit synchronous SRAM hard macro on IHP SG13G2 for the line buffer of an image-sensor readout chip. It runs on sg13_lv devices from 1.08 to 1.32 V and from -20 to 85 C. A rising clock edge starts a read or a write, and every event after the edge is self-timed. Sense enable comes from a replica bitline whose load is set by a 3-bit trim code that production chooses.

The 6T cell is sized from the closed-form static-noise margin of Seevinck, List and Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells" (eq. (2) with k from eq. (B11)), and its SNM is measured from rotated butterfly curves by the project's own Python code. Every block is a hand-written SPICE subcircuit on the PDK's devices.

## 1. Block diagram

```
 clk ce we addr[4:0] din[7:0]                      trim[2:0]
   |   |  |     |        |                             |
   |  input registers (input_flop x14, ce in the control)
   |   |  |     |        |                             |
 timing_control -- pcb, fen            array_footer   |
   |   |      \ \                       (avss)        |
   |   |       \ rwl, arm ------------------------> replica_column
   |   |       wlenb, wordline rail wlvdd           (16 cells, trim loads,
   |  predecoder -> 16 wl_driver -> sram_array 16 x 16  detector -> det)
   |                               precharge x16            |
   |                                    |                   |
   |                      column_io x8 (2:1 mux, write driver)
   |                                    |                   |
   +------ sae, spcb <- det <-----------|-------------------+
                                   sense_amp x8
                                        |
                                 output_latch x8 -> q[7:0]
```

Bit i of a word is stored on columns 2i and 2i+1, and addr[0] selects the column of the pair. Between accesses every bitline is held at vdd by static precharge, and the array source avss floats up to a clamp level of about 0.35 to 0.46 V that cuts cell leakage.

## 2. Pins

The macro's pins are listed below.

| Pin       | Direction | Function                                                  |
|-----------|-----------|-----------------------------------------------------------|
| clk       | in        | Rising edge starts an access                              |
| ce        | in        | Chip enable, sampled at the edge                          |
| we        | in        | Write enable, sampled at the edge                         |
| addr[4:0] | in        | addr[0] selects the column of the pair, addr[4:1] the row |
| din[7:0]  | in        | Write data, sampled at the edge                           |
| trim[2:0] | in        | Replica load code, static, 0 is the fastest               |
| q[7:0]    | out       | Read data, held through writes and idle cycles            |
| vdd, vss  | supply    | 1.08 to 1.32 V                                            |

## 3. Results

The figures below come from the CI run on a clean clone of commit 48e00bd (`signoff run signoff/sram.toml` and `signoff/tile.toml`, section 10). Every bench of the macro configuration simulates the extracted bitcell, and every other block as its schematic; the array and the replica column carry the extracted tile's wire loads. The Netlist column says which. The production trim on the model chooses code 1 at tt, 1 at ss_cold, 3 at ff_hot, 2 at sf_cold and 2 at fs_hot, and the macro reads at the chosen code, every slower code and code 1.

| Row | Limit | Figure | Margin | Where | Bench | Netlist |
|-----|-------|--------|--------|-------|-------|---------|
| Read SNM, worst corner, cell in a read row on the footer | at least 130 mV | 155.2 mV | 19 % | ff_hot, 85 C, 1.08 V | snm | extracted cell |
| Read SNM of the tile's inner live cell, worst corner | at least 130 mV | 154.9 mV | 19 % | ff_hot, 85 C, 1.08 V | tile_snm | extracted tile |
| Read SNM under mismatch, mean minus 3 sigma of 50 samples | at least 40 mV | 115.5 mV | 189 % | ff_hot, 1.08 V | snm | extracted cell |
| Read SNM spread from 1.08 to 1.32 V (stretch) | at most 20 mV | 19.3 mV | 3.5 % | tt | snm_supply | extracted cell |
| Write trip on the bitline, worst | at least 200 mV | 341.3 mV | 71 % | ss_cold, -20 C, 1.08 V | write_trip | extracted cell, schematic footer |
| Idle leakage per bit, checkerboard, settled, worst of eight idle states | at most 1 nA | 0.990 nA | 1.0 % | ff_hot, 1.32 V, 85 C | leakage | extracted cell, schematic periphery |
| Idle leakage per bit at the sf, 1.32 V, 85 C crossing (project row) | at most 1 nA | 0.275 nA | 72 % | sf_cold models, 1.32 V, 85 C | leakage | extracted cell, schematic periphery |
| Sense-amplifier offset sigma, 30 samples | at most 15 mV | 10.20 to 11.63 mV | 22 % | all five corners | sa_offset | schematic |
| Readback errors, typical, chosen and slower codes, relaxed and at the minimum cycle plus 10 % | 0 | 0 | | all five corners | macro | extracted cell, tile loads, schematic periphery |
| Cells changed by reads | 0 | 0 | | all five corners | macro | extracted cell, tile loads, schematic periphery |
| Bitline split at sense enable, least over the chosen and slower codes | at least 60 mV | 166.8 mV (182.7 mV at tt) | 178 % | ff_hot | macro | extracted cell, tile loads, schematic periphery |
| Clock to data out at the chosen code | at most 4 ns | 2.348 ns (1.535 ns at tt) | 41 % | ss_cold | macro | extracted cell, tile loads, schematic periphery |
| Energy per read | at most 2.5 pJ | 2.330 pJ | 6.8 % | tt, 1.2 V, 27 C | macro | extracted cell, tile loads, schematic periphery |
| Timing control idle after a supply ramp | 0 | 0 | | all five corners | powerup | extracted cell, schematic periphery |
| Hold SNM at the standby avss (project row) | at least 130 mV | 303.3 mV | 133 % | sf_cold | standby | extracted cell, schematic footer |
| Settled standby avss (project row) | at most 500 mV | 344.7 to 461.8 mV | 7.6 % | all five corners | standby | extracted cell, schematic footer |
| Tile DRC, LVS and kit-rule measurements | as specified | met | | drawn tile | drc, lvs, kit_rules | drawn tile |
| Model against transistors on access time | at most 10 % | 1.35 % | 86 % | ss_cold | macro | model from block decks against the macro on transistors |
| March C- failures on the model, chosen and slower codes | 0 | 0 | | all five corners | model | model from block decks |
| Self-checking bench of the March C- controller | 0 | 0 | | no corner | bist | model, controller RTL |
| Controller outputs unknown after reset | 0 | 0 | | no corner | bist | controller RTL |
| Routing violations of the controller | 0 | 0 | | slow and fast libraries | flow | routed controller |
| Setup slack, slow library, 5 % derate | at least 0 | 4.880 ns | | slow library | flow | routed controller |
| Hold slack, fast library, 5 % derate | at least 0 | 0.040 ns | | fast library | flow | routed controller |
| Writes lost or incomplete as the row falls (project row) | 0 | 0 | | all five corners | write | extracted cell, tile loads, schematic periphery |
| Written cell's new low node as its row falls (project row) | at most 10 % | 0.10 % | 99 % | ff_hot | write | extracted cell, tile loads, schematic periphery |
| Written cell's new high node above the half-cell trip (project row) | at least 0 mV | 521.9 mV | | sf_cold | write | extracted cell, tile loads, schematic periphery |
| Writes lost under mismatch, 3 samples a corner (project row) | 0 | 0 | | all five corners | write | extracted cell, tile loads, schematic periphery |
| Reads misread under mismatch at the chosen code, 8 samples a corner (project row) | 0 | 0, least latch split 71.4 mV | | tt, sf_cold | readback | extracted cell, tile loads, schematic periphery |

The leakage row is met by 1.0 percent in the worst of the leakage bench's eight idle states, with the input registers holding 1 and their pins low. The registers were rebuilt so that each leaks 1.6 to 1.9 nA in every state it can be left in, against 1.8 nA in one state and up to 7.7 nA in the others before (design note "Input register: idle leakage in every held state"). Their outputs now arrive sooner, but their setup at ss_cold is 0.244 ns (0.116 before) and their clock inputs double the clock pin's load, which slows the clock edge and adds 58 ps to the clock to q at ss_cold ("atalis_sram32x8 datasheet", section 4). The target of 0.85 nA per bit is missed and listed, and the leakage row is the one that any further device in the periphery must be weighed against. The energy per read is met by 6.8 percent at code 1, the code that the trim now chooses at tt; how it divides among the block groups was not measured (`make groups` was not run on this circuit). The SNM spread is a stretch row and gates nothing; the cell is unchanged. The bitline split at the chosen code lies between 167 and 240 mV at the five corners, and the split on the amplifiers' latch nodes under the kit's mismatch is at least 71.8 mV at tt and 71.4 mV at sf_cold (readback bench). The low bitline falls a further 17 to 147 mV after sense enable (`bitline_overshoot_mv`), and the wordline reaches half supply 4 to 76 ps after sense enable (26 ps at tt, `wordline_fall_ps`). A write costs 1.955 pJ at tt (`write_energy_pj`). The model's bitline split at the corner's own supply is 12.5 to 46.6 mV from the transistors' at the chosen code (`model_split_error_mv`), and its minimum cycle is within 0.9 to 6.7 percent of the pin-timing bench's (`model_cycle_error_pct`). The crossings of the supply and temperature ranges are recorded in "Crossings of the supply and temperature ranges"; they were not run again on the rebuilt amplifier.

Every row of the specification is met, and so are the write bench's project rows. The targets of the rebuilt read path that were missed, the read energy at one crossing of the ranges, and the one planted slip that moves no row stand in `signoff/pending` with their reasons. The "atalis_sram32x8 datasheet" gives every figure for an integrator, with the pin timing, the minimum cycle and the split against trim code at every corner.

## 4. Read path

The read control was rebuilt for margin after the second landing, so that the trim sets the split at sense enable, the wordline falls with sense enable, and precharge returns as soon as the row is down. An access is armed once the replica detector has been seen low, so a detector still high from the access before can neither stop nor clear it. The replica row is driven one strong stage after the row enable, while a real row waits for the wordline rail and its pass device, so the replica leads every row, and PMOS trim switches add its load from the first millivolt of its fall. Sense enable is one gate after the detector. In parallel the held stop raises wlenb, which pulls the rail down and turns on every row's kill device. Bitline and replica precharge return four stages after the stop, the amplifiers' own precharge after sense enable falls, and the clear follows the precharge's return by one gate. The design notes "Read path with margin" and "Read path with margin: failures met" give the circuit and the failures met on the way. The write path and the recovery were rebuilt after that (section 4.1).

The table below gives the events of one read, in ns after the clock edge at the macro pin, before and after the rebuild (`make groups`, which runs the macro bench's pattern with one supply per block group; extracted bitcell, tile loads, schematic periphery; after on commit e3fd63b). Before, it is the read of row 9 at code 1, the code then chosen at every corner (commit 016cd09). After, it is the read of row 6 at code 4, the code chosen at tt.

| Event                          | Before, ss_cold | Before, tt | After, ss_cold | After, tt |
|--------------------------------|-----------------|------------|----------------|-----------|
| Active state set               | 0.59            | 0.39       | 0.61           | 0.40      |
| Footer gate up                 | 0.66            | 0.45       | 0.69           | 0.48      |
| Precharge released             | 0.67            | 0.46       | 0.77           | 0.53      |
| Armed                          | none            | none       | 0.96           | 0.62      |
| Wordline enable                | 0.88            | 0.60       | 1.05           | 0.71      |
| Replica wordline               | none            | none       | 1.04           | 0.69      |
| Wordline at half supply        | 1.19            | 0.80       | 1.38           | 0.94      |
| Replica detector               | 1.31            | 0.92       | 1.36           | 0.89      |
| Sense enable                   | 1.64            | 1.09       | 1.57           | 1.03      |
| Wordline falls                 | 1.83            | 1.20       | 1.69           | 1.10      |
| Precharge returns              | 3.93            | 2.64       | 2.61           | 1.75      |
| Active state clears            | 2.59            | 1.77       | 2.79           | 1.85      |
| Sense enable falls             | 3.47            | 2.35       | 2.89           | 1.91      |
| Amplifier precharge returns    | 3.93            | 2.64       | 3.26           | 2.13      |
| q at half supply, last bit     | 2.25            | 1.48       | 2.09           | 1.39      |

The wordline now falls 0.07 ns after sense enable at tt (0.11 ns before), and bitline precharge returns 0.9 to 1.3 ns sooner. Idle leakage at ff_hot and energy per read for each block group are given below, each group on its own supply (`make groups`, same runs as above). The budget is the architecture's at tt.

| Group                              | Leakage before (nA) | Leakage after (nA) | Energy before, tt (pJ) | Energy after, tt (pJ) | Energy after, ss_cold (pJ) | Budget (pJ) |
|------------------------------------|---------------------|--------------------|------------------------|-----------------------|----------------------------|-------------|
| Input flops and clock wiring       | 40.54               | 28.61              | 0.329                  | 0.382                 | 0.292                      | 0.50        |
| Predecode, WL drivers, wordline    | 28.73               | 29.03              | 0.172                  | 0.165                 | 0.139                      | 0.20        |
| Precharge and bitline restore      | 17.88               | 19.48              | 0.465                  | 0.340                 | 0.300                      | 0.35        |
| Replica and trim loads             | 7.02                | 12.57              | 0.081                  | 0.143                 | 0.111                      | 0.10        |
| Sense amplifiers and sense enable  | 29.94               | 23.71              | 0.675                  | 0.265                 | 0.196                      | 0.20        |
| Output latches and q               | 18.17               | 10.25              | 0.165                  | 0.129                 | 0.101                      | 0.15        |
| Timing control and footer          | 29.21               | 47.01              | 0.435                  | 0.563                 | 0.435                      | 0.15        |
| Array                              | 71.82               | 71.82              | 0.165                  | 0.115                 | 0.103                      | (in restore) |
| Total                              | 243.29              | 242.47             | 2.488                  | 2.100                 | 1.677                      | 1.65        |

The sense amplifiers, resized for an offset sigma near 10 mV, take 0.41 pJ less, and the bitline restore 0.13 pJ less, since the low bitline now falls from vdd by the split and its further fall rather than to near ground. The control takes 0.13 pJ more: arming, the held stop, the rail's pull-down and the write chain switch on every access. The registers and output latches, resized for leakage (design note "Leakage of the registers and output latches"), take 19.9 nA less, which the new control's 17.8 nA spends again. The targets of the rebuild that were missed (energy per read 2.0 pJ, leakage 0.85 nA per bit, the wordline's fall within 60 ps of sense enable at tt, and a minimum cycle of 3.2 ns) stand in `signoff/pending` with their best figures, and the design note "Read path with margin" gives the attempts and the reasons.

### 4.1 Write path and recovery

A write now flips its cell while its row is open. The write-mux gates are driven from actw, the write drivers' own copy of the active state, through a NAND4 with the write enable, the column address and the stop, so the written line falls ahead of the selected row, and the stop turns the drivers off four gates before precharge returns. Cross-coupled 0.3 um PMOS keepers on each pair hold the twin line at vdd once the written line falls, so the cell is never read first, and 0.3 um NMOS clamps gated by the other column's write-mux gate hold the half-selected column's lines above about 0.2 V. The write stop follows the wordline rail reaching its level through four inverters, so the pulse no longer depends on the replica, which is enabled for reads only and ends at the detector. The stop is held until the active state ends and is reset by act, and the clear (stopd and arm) ends one gate after the disarm. The read arming is at full level 40 ps ahead of the detector, so sense enable follows the detector alone. The design notes "Write integrity", "Replica and recovery", "Replica and recovery: failures met" and "Write driver's lead lost on merging the recovery" give the circuit, each attempt at the cycle and the failures met.

The write bench writes four cells of bit 0 in turn, 0s and 1s in both columns and in rows of all four predecode groups, the first at 6 ns and the rest, with a read between them, at the corner's own row of the minimum-cycle table plus 10 percent. Each write is judged as its row falls through half supply. Its figures and events are given below, in ns after the clock edge where a time (write bench, CI run on 8231264, nominal, the worst of the four writes; the events are those of the first).

| Corner  | Lost | New low node (%) | High node above trip (mV) | Driver lead (ps) | Half-selected line, least (mV) | Row up | Flip | Row down |
|---------|------|------------------|---------------------------|------------------|--------------------------------|--------|------|----------|
| tt      | 0    | 0                | 634                       | 207              | 305                            | 0.983  | 1.086 | 1.411   |
| ss_cold | 0    | 0                | 534                       | 279              | 221                            | 1.455  | 1.624 | 2.116   |
| ff_hot  | 0    | 0.10             | 745                       | 155              | 411                            | 0.741  | 0.815 | 1.066   |
| sf_cold | 0    | 0                | 522                       | 203              | 235                            | 1.189  | 1.333 | 1.751   |
| fs_hot  | 0    | 0.08             | 747                       | 204              | 392                            | 0.876  | 0.958 | 1.239   |

Before the repair (the same bench on commit 496fad7's circuit) 1 or 2 of the 4 writes were lost at tt, ff_hot, sf_cold and fs_hot, the driver trailed the row by 213 to 374 ps, and the high node was 195 mV below the trip at worst (design note "Write integrity"). With the kit's mismatch, three samples a corner, each written cell with its own draw, lost no write, and the least high-node margin was 512 mV (sf_cold, CI run).

The minimum clock period, from the pin-timing bench at the chosen code and code 7 with a write followed by a read (`make pins` on commit baaf494), is given below before and after.

| Corner  | Before (ns) | After (ns) |
|---------|-------------|------------|
| tt      | 3.043       | 1.951      |
| ss_cold | 4.660       | 2.879      |
| ff_hot  | 2.215       | 1.474      |
| sf_cold | 3.718       | 2.381      |
| fs_hot  | 2.668       | 1.713      |

After this rebuild the macro's minimum cycle was 2.879 ns, inside the 3.2 ns target (2.888 ns on the amplifier of section 4.2). It is set by the read that follows a write, whose edge is lost if the active flop's master closes before the write's clear has ended. The macro and write benches run their fast accesses at each corner's own row plus 10 percent, and at a crossing of the ranges, where no row was measured, at the longest row. At tt, energy per read was then 2.258 pJ (2.147 before), energy per write 1.897 pJ (2.333), the wordline fell 93 ps after sense enable (72) and the low bitline a further 249 mV (180); leakage at ff_hot was 0.981 nA per bit (0.950). The read costs more, and its low bitline falls further after sense enable; the split of that energy among the block groups was not measured again (`make groups` was not run on this circuit). The crossings of the ranges were run again on this circuit ("Crossings of the supply and temperature ranges", runs started on commit 8231264): every row is met at every crossing except the read energy at ss, 1.32 V, -20 C (2.70 pJ, a limit set at tt alone) and the start-up at ss, 1.08 V, 85 C and fs, 1.08 V, -20 C, where a control forced active at power-up returns to idle later than the powerup bench's check (design note "Start-up at the crossings"); both are listed. The replica bitline still falls to about 16 mV at ss_cold, since its eight cells pull it from the trip to ground in about the time the detector and the row's turn-off take, but its restore is no longer on the path that sets the cycle.

### 4.2 Split at the amplifier's latch nodes

The replica row leads the selected row, so at the chosen code sense enable rises while the bitline split is still growing, at about 2.5 mV/ps at tt. The amplifier's latch nodes follow the bitlines through the read mux and the isolation devices, which sense enable turns off. Behind a 0.6 um mux and 0.5 um isolation they held only 12 to 22 mV as sense enable reached half supply, and under the kit's mismatch a tt sample misread one bit (readback bench, commit 9cdde46). The isolation is now 2.0 um and the read mux 1.2 um, so the latch nodes hold 40 to 55 percent of the bitline split, and the model fails a read whose latch split is under 70 mV, so that the trim chooses on it. The readback bench holds the result with eight mismatch samples at tt and eight at sf_cold, and its least latch split is 61.4 mV (sf_cold, CI run on commit 6226949). The offset sigma rose from 9.6 to 9.9 mV to 10.2 to 11.6 mV, and the clock to q at ss_cold from 2.232 to 2.290 ns. The design note "Split at the amplifier's latch nodes" gives the cause and every attempt.

## 5. Bitcell tile

The core is drawn as the tile `sram_tile`: 4 x 4 live cells in a ring of dummy cells, 36 placements of one bitcell mirrored about every shared edge, with substrate and NWell ties and 0.5 um vdd and vss straps on Metal1 and Metal2 in a ring outside. `scripts/draw_tile.py` draws it with gdstk under the kit's ordinary rules, and `make build` writes it to `build/gds/`. Each row shares one poly wordline across all six cells, so the side dummies sit on the live wordlines with their bitlines on vdd, and the tile schematic `cells/sram_tile.spice` says the same.

![sram_tile](doc/sram_tile.png)

The tile's figures come from `signoff run signoff/tile.toml` in the CI run, on the extracted tile.

| Item                                        | Figure                              |
|---------------------------------------------|-------------------------------------|
| Bitcell pitch                               | 3.88 x 1.89 um (7.33 um2)           |
| Tile                                        | 27.78 x 15.84 um (440.04 um2)       |
| DRC (kit deck)                              | no violation                        |
| LVS                                         | 216 devices and 17 ports match      |
| Wiring capacitance of the tile              | 109.4 fF                            |
| Read SNM of the inner live cell, worst      | 154.9 mV (ff_hot, 85 C, 1.08 V)                            |
| LU.b, largest N+ distance to a tie          | 7.52 um (at most 20)                |
| Space beside a wide Metal1 or Metal2 line   | 0.300 um (at least 0.22 and 0.24)   |

The extracted tile loads the schematic column. `scripts/tile_loads.py` takes each line's wiring capacitance from `signoff extract` and divides it by the six cells that it spans, and `scripts/make_array.py` adds to every cell of the array and the replica column the part that the lone extracted bitcell does not already hold (`tables/tile_loads.csv`, generated). The bitcell matches its schematic on its own, so every bench of the macro configuration simulates the extracted cell. Its frame already holds nearly all of its lines' wire, and what the array adds is the wordline between cells (0.04 fF per cell), the storage nodes' coupling to neighbours (0.01 fF) and the coupling between neighbouring columns' bitlines (0.009 fF per cell, as capacitors between the lines). The drawn bitlines are shielded by vdd and avss lines on Metal2, so that coupling is far below the 0.15 fF per cell that the architecture allowed for.

## 6. Cell sizing

The cell has r = 2.1 (driver 0.42/0.13 um against access 0.20/0.13 um) and a long pull-up (0.15/0.40 um), which gives q of 0.11 to 0.15 in a square-law fit at half supply. `python3 -m atalis_sram.sizing` tabulates eq. (2) and a square-law write trip for r from 1.5 to 3 and q from 0.1 to 0.4 at each corner, with VT fitted from the generated gm/ID table. At r = 2, q = 0.1 eq. (2) gives 152 mV at ff_hot and 1.08 V, the worst corner, and the write trip is 310 mV there. A larger q flattens eq. (2) over supply (its flat point at ff_hot is near q = 0.3) but lowers the write trip by about 40 mV per 0.1. The simulated SNM already varies by less than 20 mV over supply at tt with q near 0.1, so the long pull-up was kept for write margin and leakage. Eq. (2) has no value at 1.08 V at the cold corners, where the radicand of k is negative, and the table says so.

## 7. Model, trim and self-test

The real-number model `rtl/atalis_sram32x8_model.sv` has the macro's name and pins and reads its timing per corner, supply and trim code from a parameter file. `atalis_sram/characterize.py` writes that file from six short block decks through the sign-off tool's corner header and netlist: the address register and predecoder, the timing control with the wordline and replica row drivers, the replica column at each code, one column with its precharge, mux and sense amplifier, the output latch, and a read-SNM butterfly. The control deck holds the whole timing control, 212 devices in all, and runs once with reads and once with writes, and the others hold at most 184; one supply takes 73 to 94 s of CPU time (model bench, CI run on commit 6226949; 43 to 46 s on commit 8231264, before the amplifier's change, a rise that was not traced). The file also gives each code's minimum cycle, the later of a read's recovery and a write's clear. The model also reads the minimum-cycle table `tables/minimum_cycle.txt`, which `make pins` writes from the pin-timing bench at the five corners, and fails every access that comes sooner than the longer of the two. The access time and the bitline split of each code are composed from the decks' delays, and the column deck also gives the split on the sense amplifier's latch nodes as sense enable reaches half supply. The model fails a read whose bitline split is under 90 mV or whose latch split is under 70 mV, about six of the amplifier's offset sigmas, and the datasheet gives the model's use.

The production trim (`python3 -m atalis_sram.trim`) runs March C- on the model through the self-test controller at 1.08 V, steps the code up from 0, takes the first code that passes and adds one guard step. It fails with a message when no code passes, when the first passing code is 7, or when a march cannot be run or read. The `model` bench characterizes the blocks at 1.08 V, runs the trim and then the full march at the chosen code and every slower one. The `readback` bench runs the trim on the model of nominal blocks and then reads the whole macro at the chosen code under the kit's local mismatch, one sample a run, eight samples at tt and eight at sf_cold: a read from standby after one idle cycle, a write and its read, a read of another row, two idle cycles, and the same for another word, at the corner's own row of the minimum-cycle table plus 10 percent, printing the least split on the bitlines and on the amplifiers' latch nodes beside the count of wrong bits. The `macro` bench does the same characterization and trim, reads on transistors at the chosen code, at every slower code and at code 1, then writes and reads back at the corner's own row of the minimum-cycle table plus 10 percent at the chosen and every slower code, and characterizes the model a second time at the corner's own supply to compare it with the transistors. The `write` bench writes four cells of one bit's columns with the control, the row decoders and the replica column around them, the later writes at the corner's row plus 10 percent, and judges each as its row falls.

The self-test controller `rtl/march_cminus.sv` runs March C- (backgrounds 0x00 and 0xff, 320 accesses) on the macro's pins, one access per clock, with start, done and a sticky fail. The `bist` bench runs it in Icarus on the fault-free model and on copies of the model with each fault of `tests/cases/bist_faults.txt` edited in, and a reset test checks every output for X or Z. The `flow` bench takes the controller through the PDK's stock OpenROAD flow (`flow/config.mk`, slow and fast libraries, a 10 ns clock and a 5 percent derate) and reads the routed design's violations and worst slacks.

The production trim chooses code 2 at tt, 1 at ss_cold, 3 at ff_hot, 2 at sf_cold and 2 at fs_hot, where the model's latch split at 1.08 V is 82.9 to 92.8 mV and its bitline split 172.0 to 216.6 mV; at code 0 the latch split is 46.1 to 73.1 mV (model bench, CI run on commit 6226949). At every corner but ss_cold the latch split sets the code. The datasheet lists the split against code at every corner. The bist bench flags 17 of the 19 faults of its list. The two it misses are listed as misses: a coupling fault within one word, which the solid 0x00 and 0xff backgrounds never excite, and a deceptive read disturb, which March C- cannot see. Five planted faults are caught in CI: the bitcell's driver and access widths exchanged (read_snm row), the wordline driver's pull-up drawn ten times too long (model_march row, where the model fails every read whose sense enable comes before the wordline is up), the controller comparing seven bits of q (bist_bench row), the write drivers' pull-ups drawn 1.30 um long instead of 0.26 um, which loses every write of the write bench, and the clear's arm-side pull-up drawn 0.15/1.00 um, which ends the clear late and loses a write at the minimum cycle (both write_lost row). A sixth, the clear's stopd-side pull-up drawn 0.15/1.00 um, moves no row, because the arm-side pull-up beside it ends the clear while stopd is still high; it stands in `signoff/pending` as a listed miss. The tile configuration has its own layout fault.

## 8. Use

Two commands each set up what they need on a fresh machine (a Python virtual environment under `build/`, with the packages of `requirements.txt`):

| Command     | What it does                                                             |
|-------------|--------------------------------------------------------------------------|
| `make build` | Draws the tile, extracts it and the bitcell, and regenerates the wire-load table, the array netlist and the sizing tables |
| `make macro` | Builds, then simulates the whole macro at tt and prints its figures |
| `make test`  | Builds, runs the pytest cases, then `signoff run` on `signoff/sram.toml` and `signoff/tile.toml` |
| `make groups` | Builds, then measures idle leakage, energy per read and the read's events for each block group (outside CI) |
| `make crossings` | Builds, then runs each block's bench at the crossings of the ranges and writes `doc/crossings.md` (outside CI) |
| `make pins` | Builds, then runs the pin-timing bench at the five corners and rewrites `tables/minimum_cycle.txt` (outside CI) |
| `make plots` | Builds, then runs the snm, snm_supply and model benches at every corner and draws the datasheet's plots (outside CI) |

`signoff` is a required tool. It is installed on the project's machines, not by this repository, and it judges every bench against the locked limits in `signoff/sram.limits.toml` and `signoff/tile.limits.toml`. Only a last line of `SIGNOFF PASS` means the macro is signed off; `SIGNOFF OPEN` means every failing item is on the pending list. ngspice, Icarus Verilog, Yosys, OpenROAD, KLayout, the IHP SG13G2 PDK under `PDK_ROOT` and the OpenROAD flow scripts under `FLOW_HOME` are required as well.

## 9. Files

The repository is laid out as below.

| Path                | Contents                                                         |
|---------------------|------------------------------------------------------------------|
| `cells/`            | One hand-written subcircuit per block and the tile schematic; `sram_array.spice` and the replica column's wire capacitors are generated by `scripts/make_array.py` |
| `benches/`          | ngspice decks of the deck benches                                |
| `atalis_sram/`      | SNM measurement, cell sizing, the kit-rule measurement, block characterization, the production trim, and the command benches (macro, write, readback, model, leakage, powerup, standby post, bist, flow, pin_timing) |
| `rtl/`              | Real-number model of the macro, March C- controller and their testbenches |
| `flow/`             | Stock OpenROAD flow settings and constraints of the controller |
| `scripts/`          | Tile drawing, wire-load table, array generator, sizing tables, per-group measurement, crossing runs, minimum-cycle table, datasheet plots |
| `tables/`           | Sizing decks, the generated gm/ID, off-current and delay tables (`scripts/make_tables.py`), the tile's wire loads (`scripts/tile_loads.py`) and the minimum-cycle table (`scripts/minimum_cycle.py`, from `make pins`) |
| `signoff/`          | Sign-off configurations, locked limits and the pending list      |
| `tests/`            | pytest cases; `tests/cases/` holds inputs written for them, the self-test's fault list and the model parameters it runs on, and `tests/faults/` the planted faults |
| `doc/`              | Datasheet and its plots, design review table, crossing runs and notes on design failures |

## 10. Run time

The CI run on a clean clone of commit 6226949 (`.ci/run` with an empty HOME: set-up, drawing and extraction of the tile, generated files, 263 pytest cases, then `signoff run` on `signoff/sram.toml` at the five corners with mismatch samples and its six planted faults, and on `signoff/tile.toml`) took 42 min 43 s of wall time and 311 min of CPU time (18546 s user, 140 s system) on eight cores. That is over the 30 minutes that CI aims at, and the miss is listed. Its spec stage passed all 27 rows in 2165 s, and its faults stage took 291 s. It ended `SIGNOFF OPEN` for sram, with only the listed clear slip open, and `SIGNOFF PASS` for the tile. Summed over their runs, which shared the machine, the readback bench's 16 mismatch samples took 7128 s, the macro bench 4401 s over five corners, the powerup bench 2146 s, the snm bench 1071 s and the write bench 1062 s; one characterization takes 73 to 94 s of CPU time (model bench), and the pin-timing bench took 2874 to 3235 s per corner (outside CI, `make pins` on commit 41f72de). On commit 8231264, before the readback bench and the amplifier's change, the same run took 19 min 58 s of wall time and 106 min of CPU time.
