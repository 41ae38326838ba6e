# atalis_sram32x8 datasheet

## 1. Description

`atalis_sram32x8` is a 32-word by 8-bit synchronous SRAM hard macro on IHP SG13G2 sg13_lv devices. It runs from 1.08 to 1.32 V and from -20 to 85 C. A rising clock edge with chip enable high starts a read or a write, and every event after the edge is timed inside the macro. Sense enable comes from a replica bitline whose load is set by the static 3-bit trim input, so the read timing tracks the cell current over process, supply and temperature. Between accesses the macro returns to standby by itself. Every bitline is then held at vdd, and the array source rises to a clamped level that cuts cell leakage.

The array holds 16 rows of 16 six-transistor cells. Each data bit owns two adjacent columns behind a 2:1 column mux, and one replica column of the same cell sits beside the array. The cell has a driver-to-access ratio of 2.1 and a long pull-up, chosen from the closed-form static-noise margin of Seevinck, List and Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells" (eq. (2)).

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

Every figure in this datasheet names the bench and run that produced it. "Extracted cell" means that the bitcell was simulated from its drawn layout, with the wire loads of the extracted tile added to every cell of the array and the replica column. Every other block was simulated as its schematic. "The sign-off run" and "the CI run" are `.ci/run` on a clean clone of commit 6226949, which runs `signoff run` on `signoff/sram.toml` and `signoff/tile.toml`; the pin-timing bench was run by `make pins` on commit 41f72de, whose circuits are the same.

## 2. Pins

The pins of the macro are listed below.

| Pin       | Direction | Function                                                         |
|-----------|-----------|------------------------------------------------------------------|
| clk       | in        | A rising edge starts an access                                   |
| ce        | in        | Chip enable, sampled at the edge (low for no access)             |
| we        | in        | Write enable, sampled at the edge                                |
| addr[4:0] | in        | Word address, sampled at the edge                                |
| din[7:0]  | in        | Write data, sampled at the edge                                  |
| trim[2:0] | in        | Replica load code, static (0 is the fastest)                     |
| q[7:0]    | out       | Read data, held through writes and idle cycles                   |
| vdd       | supply    | 1.08 to 1.32 V                                                   |
| vss       | supply    | Ground                                                           |

Bit i of the word at address a is stored in row a[4:1], column 2i + a[0]. No input may float, and trim must be driven to a defined code.

## 3. Operation

### 3.1 Read

A rising edge of clk with ce high and we low starts a read. The input registers capture the address, and the active state of the control is set. The footer then pulls the array source to vss while the precharge of every bitline is released, and the wordline rail rises only once both have happened, so a wordline never rises against a precharge device or onto a raised array source. The access is armed once the replica detector is seen low, which keeps a detector still high from an earlier access from ending this one. The replica wordline rises one stage after its enable, ahead of the selected wordline, which follows the rail through its driver. When the replica bitline crosses the detector's threshold, sense enable fires and, in parallel, the wordline is pulled down, so the low bitline stops near the split at sense enable. The bitline precharge returns once the wordline is down, and the eight sense amplifiers resolve into the output latches. q takes the read word once per read, within the clock to q time of section 4, and holds it until the next read.

### 3.2 Write

A rising edge with ce and we high writes din into the word at addr. The write drivers are enabled one gate after the active state and pull one bitline of each selected column to vss through the column mux before the wordline rises. Cross-coupled keepers hold the other line of the pair at vdd, so the cell flips while its row is open, and clamps hold the lines of the unselected column of each pair near vdd minus an NMOS threshold. The write stop follows the wordline rail reaching its level by a short delay, ends the row and turns the drivers off, and precharge returns four gates later. Sense enable does not fire, the sense amplifiers are held precharged, and q keeps the data of the last read.

The events of a write at each corner are listed below, in ns after the clock edge, with the margins by which the written cell has flipped as its row falls through half supply (write bench, CI run on commit 6226949, nominal; the events are those of its first write, the margins and the lead the worst of its four writes, three of them at the corner's minimum cycle plus 10 percent). The lead is the written line at half supply ahead of the row at half supply, the new low node is in percent of supply, and the high node's margin is taken above the trip point of the other half-cell.

| Corner  | Row up | Cell flips | Row down | Driver lead (ps) | New low node (%) | High node above trip (mV) |
|---------|--------|------------|----------|------------------|------------------|---------------------------|
| tt      | 0.983  | 1.086      | 1.411    | 203              | 0                | 634                       |
| ss_cold | 1.455  | 1.623      | 2.116    | 275              | 0                | 534                       |
| ff_hot  | 0.741  | 0.815      | 1.066    | 144              | 0.10             | 745                       |
| sf_cold | 1.189  | 1.333      | 1.751    | 200              | 0                | 522                       |
| fs_hot  | 0.876  | 0.958      | 1.239    | 196              | 0.08             | 747                       |

With the PDK's local mismatch, three samples at each corner, every cell having its own draw, no write was lost, and the least high-node margin was 512 mV (sf_cold, the same run).

### 3.3 Idle and standby

An edge with ce low starts no access, and the clock may keep running. After every access the precharge returns, the footer turns off and the array source rises to the standby level set by a clamp in the footer. The macro has no standby pin, because it is in standby whenever it is idle. The standby level and the hold margin of the cells at that level are given below (standby bench, extracted cell and schematic footer, CI run).

| Item                                   | Figure              | Corner                  |
|----------------------------------------|---------------------|-------------------------|
| Settled array source in standby        | 344.8 to 461.8 mV   | all five corners        |
| Hold SNM of a cell at that level, least | 303.3 mV           | sf_cold                 |

### 3.4 Trim

trim[2:0] switches dummy access-device drains onto the replica bitline through PMOS switches. Code 0 adds none and is the fastest, and each step adds about 30 percent of the replica's base load, which delays sense enable by about 10 ps at tt and widens the bitline split at it by 20 to 40 mV. The code is static. It is read by no register, so it must be settled before the clock edge of a read.

The code is chosen in production by stepping it up from 0 at 1.08 V, running March C- on the real-number model of section 13 at each code, and taking the first code that passes plus one guard step. The trim fails when no code passes, when the first passing code is 7, since the guard step would then leave trim[2:0], or when the guard code itself fails the march, which would mean that the codes are out of order. The macro works at the chosen code and at every slower one.

## 4. Pin timing

The setup and hold of every input, the clock to q of the read path and the shortest clock period at which the macro works are given below at the five corners (pin_timing bench on commit fdfe6d5, the runs that wrote the present minimum-cycle table: `make pins` at ss_cold, ff_hot and sf_cold, and at tt and fs_hot a second run with a 90-minute limit, after the first had run out of its 60 minutes on a loaded machine). Setup and hold come from block testbenches on the schematics, and clock to q and the minimum cycle from the whole macro with the extracted cell and the tile's wire loads, at the code that the production trim chooses at that corner and at code 7.

| Parameter                      | Symbol   | tt     | ss_cold | ff_hot | sf_cold | fs_hot | Unit |
|--------------------------------|----------|--------|---------|--------|---------|--------|------|
| ce setup to clk                | t_su,ce  | 0.007  | 0.005  | 0.013  | 0.003  | 0.013  | ns   |
| ce hold from clk               | t_h,ce   | 0.060  | 0.118  | 0.035  | 0.087  | 0.044  | ns   |
| we setup to clk                | t_su,we  | 0.142  | 0.234  | 0.097  | 0.171  | 0.120  | ns   |
| we hold from clk               | t_h,we   | 0.013  | 0.053  | -0.003 | 0.031  | -0.002 | ns   |
| addr setup to clk              | t_su,a   | 0.142  | 0.238  | 0.097  | 0.171  | 0.124  | ns   |
| addr hold from clk             | t_h,a    | 0.014  | 0.055  | 0.002  | 0.033  | 0.002  | ns   |
| din setup to clk               | t_su,d   | 0.142  | 0.244  | 0.102  | 0.171  | 0.125  | ns   |
| din hold from clk              | t_h,d    | 0.013  | 0.057  | 0.002  | 0.031  | 0.002  | ns   |
| Chosen trim code               |          | 1      | 1      | 3      | 2      | 2      |      |
| Clock to q, chosen code        | t_cq     | 1.535  | 2.348  | 1.135  | 1.891  | 1.349  | ns   |
| Minimum clock period, chosen code |       | 1.954  | 2.890  | 1.477  | 2.405  | 1.712  | ns   |
| Minimum clock period, code 7   |          | 1.946  | 2.882  | 1.471  | 2.374  | 1.721  | ns   |
| Minimum clock period           | t_cyc    | 1.954  | 2.890  | 1.477  | 2.405  | 1.721  | ns   |

The macro's minimum clock period is the longest of these, 2.890 ns, set at ss_cold by code 1. It is kept in `tables/minimum_cycle.txt`, which `make pins` writes and which the real-number model of section 13, the macro bench and the write bench read. The clock period must never be shorter, whatever the corner.

Setup is the time from an input at half supply to clk at half supply, and hold the time from clk to the input at half supply. Each figure is the worst over a captured 1 and a captured 0, and for addr the worst over its five registers.

The criterion for setup and hold is applied to the register that captures the input. ce is captured by the active flop of the timing control, whose output is actb. we, addr and din are captured by input flops, whose outputs q and qb drive the column select of the control, the predecoder and the write drivers. An input change is met when the register captures the new value and every output reaches half supply no more than 10 percent later than with the input settled 0.8 ns before the edge. The output must cross half supply once and end within 10 percent of the supply of its rail. The change time is found by bisection of 8 steps over 1.2 ns, which resolves it to 4.7 ps, and the figure is that of the last change time that met the criterion.

Each block testbench holds one register group with the blocks that its outputs drive: the timing control for ce, with the footer and the bitline precharge on its outputs; we with the timing control and the eight column blocks; addr[0] with the timing control; addr[4:1] with the predecoder, all four switching together; din[0] with its column block. Inputs of these blocks that come from blocks left out are tied to their idle levels through 1 kOhm, so the replica detector input of the control stays low and no access ends itself during the run. The input registers that a testbench leaves out load the clock pin as 4.2 fF each, and the timing control as 1.5 fF, beside the 15 fF of the clock spine. Each value is in proportion to the charge that the register's clock input draws over an edge at ss_cold.

Clock to q is taken from clk at half supply to the last q bit at half supply, with 10 fF on each q pin, and is the worst over all eight bits of three reads: one from standby, one of a word just written and one of another row. The minimum clock period is the shortest period at which the whole macro does that read from standby, the write, and the two reads back, with every q bit at its new level by the next edge, one sense-enable pulse per read and none on the write, a bitline split of at least 60 mV at sense enable, and every one of the 256 cells as expected at the end. It is found by 7 bisection steps between the clock to q and 6 ns, which resolve it to 30 to 39 ps. The clock has a duty cycle of 50 percent, and addr, din, we and ce change half a period before each edge.

The minimum cycle is set by the read that follows a write. The write's clear ends one gate after its access is disarmed, and the active flop's master is held idle while the clear is on, so an edge whose master closes before the write's clear has ended is lost. The same pattern run once at 0.8 times each corner's minimum cycle fails at every corner, with 11 to 19 failures counted (`below_cycle_failures`). The real-number model of section 13 fails every access that comes sooner than 2.890 ns after the one before, and leaves a write that comes too soon as an unknown word, so a lost write is never silent in a logic simulation.

All inputs are driven through 1 kOhm from 60 ps ramps. clk is driven by two inverters (2/1 um and 4/2 um) from a 60 ps ramp. The fourteen input registers and the control put about 81 fF on the clock pin (15 fF of it the spine), and with this driver the pin's 10 to 90 percent edge in the whole macro is 255 ps at ss_cold. One corner of the bench took 3135 to 3380 s of CPU time in those runs.

## 5. Chosen trim codes

The code that the production trim of section 3.4 chooses at each corner is listed below (model bench, real-number model characterized at 1.08 V, CI run on commit 6226949). The access time and splits are the model's figures at the chosen code.

| Corner  | First passing code | Chosen code | Bitline split (mV) | Latch split (mV) | Access (ns) |
|---------|--------------------|-------------|--------------------|------------------|-------------|
| tt      | 1                  | 2           | 203.8              | 92.8             | 1.887       |
| ss_cold | 0                  | 1           | 212.2              | 82.9             | 2.259       |
| ff_hot  | 2                  | 3           | 175.1              | 87.9             | 1.560       |
| sf_cold | 1                  | 2           | 172.0              | 89.0             | 1.827       |
| fs_hot  | 1                  | 2           | 216.6              | 86.8             | 1.939       |

The first passing code is the first whose bitline split reaches the model's 90 mV threshold and whose latch split reaches its 70 mV threshold. At every corner but ss_cold, where code 0 passes, the latch split sets it. The figures are at 1.08 V, the trim's supply, which is why the access times at ff_hot and fs_hot are longer than those of section 9.

## 6. Read SNM against supply

The read SNM is taken from the butterfly curves of a cell in a read row of sixteen that shares its footer with the row and the replica column. Each half-cell is forced in turn, the curves are rotated by 45 degrees and the largest square of each lobe is found from their difference, as in Section IV of the reference of section 1. The figures below are taken at each corner's own temperature (snm_supply bench, extracted cell, `signoff sim` at each of the five corners).

| Corner  | Temperature | 1.08 V (mV) | 1.20 V (mV) | 1.32 V (mV) | Spread (mV) |
|---------|-------------|-------------|-------------|-------------|-------------|
| tt      | 27 C        | 212.2       | 222.6       | 231.5       | 19.3        |
| ss_cold | -20 C       | 255.2       | 271.7       | 286.3       | 31.1        |
| ff_hot  | 85 C        | 155.2       | 158.7       | 161.1       | 5.9         |
| sf_cold | -20 C       | 249.9       | 262.8       | 274.9       | 25.0        |
| fs_hot  | 85 C        | 164.5       | 171.0       | 176.1       | 11.6        |

The SNM falls with temperature and rises with supply at every corner. The least is 155.2 mV at ff_hot, 85 C and 1.08 V, against the specification's floor of 130 mV. The specification's flatness target of at most 20 mV from 1.08 to 1.32 V is set at tt, where the spread is 19.3 mV. The figure below shows the butterfly at that worst case and the SNM against supply at both ends of the temperature range (snm bench at every corner and both temperatures, and snm_supply bench at each corner, drawn by `scripts/plot_snm.py` from the CI run's folders).

![Read butterfly and SNM against supply](sram_snm.png)

The worst case in the CI run and the margin under mismatch are given below.

| Item                                                   | Figure    | Where                 | Bench, run             |
|--------------------------------------------------------|-----------|-----------------------|------------------------|
| Read SNM, worst over corners and temperatures          | 155.2 mV  | ff_hot, 85 C, 1.08 V  | snm, CI run            |
| Read SNM of the tile's inner live cell, worst          | 154.9 mV  | ff_hot, 85 C, 1.08 V  | tile_snm, CI run, extracted tile |
| Read SNM under mismatch, mean minus 3 sigma of 50 samples | 115.5 mV | ff_hot, 1.08 V      | snm, CI run            |

## 7. Write trip

The write trip is the bitline voltage at which a cell holding a 1 flips while its bitline is lowered slowly through the write path's 200 Ohm, with the other bitline at vdd and the footer on. The figures at each corner, supply and temperature are listed below (write_trip bench, extracted cell and schematic footer, `signoff sim` at every corner).

| Corner  | -20 C, 1.08 V (mV) | -20 C, 1.32 V (mV) | 85 C, 1.08 V (mV) | 85 C, 1.32 V (mV) |
|---------|--------------------|--------------------|-------------------|-------------------|
| tt      | 385.1              | 535.3              | 440.3             | 593.8             |
| ss_cold | 341.3              | 491.1              | 394.2             | 546.9             |
| ff_hot  | 429.0              | 581.3              | 484.2             | 643.4             |
| sf_cold | 344.6              | 495.4              | 397.5             | 551.0             |
| fs_hot  | 425.7              | 574.5              | 482.0             | 635.5             |

The least is 341.3 mV at ss_cold, -20 C and 1.08 V, as in the CI run, against the specification's floor of 200 mV.

## 8. Split against trim code

The sense amplifiers' latch nodes follow the bitlines through the read mux and the isolation devices until sense enable turns the isolation off, and they hold 40 to 55 percent of the bitline split when sense enable reaches half supply. It is this latch split that sets the margin against the amplifier's offset (sigma 10.2 to 11.6 mV over the five corners, sa_offset bench, 30 samples, CI run on commit 6226949). The model counts a read as failing below 90 mV on the bitlines or below 70 mV on the latch nodes, about six offset sigmas, so the trim chooses its code on both. The figure below gives both splits at each code and corner as the model bench characterizes them at 1.08 V from block testbenches (drawn by `scripts/plot_split.py` from the model step of `make plots` on commit 41f72de, whose parameter files are those of the CI run). The replica row leads the selected row, so at code 0 sense enable fires with the least split, and each code delays it further.

![Bitline and latch splits against trim code](sram_split.png)

The same figures are listed below in mV, the bitline split first and the latch split after the slash (model bench, `parameters.txt` of each corner, CI run on commit 6226949, 1.08 V).

| Corner  | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---------|--------|--------|--------|--------|--------|--------|--------|--------|
| tt      | 160/69 | 182/81 | 204/93 | 226/105 | 249/117 | 271/128 | 292/139 | 314/149 |
| ss_cold | 192/73 | 212/83 | 232/92 | 252/102 | 274/112 | 294/122 | 313/131 | 333/140 |
| ff_hot  | 109/46 | 131/60 | 153/74 | 175/88 | 199/104 | 222/118 | 243/131 | 266/145 |
| sf_cold | 131/63 | 152/76 | 172/89 | 192/102 | 215/115 | 236/127 | 256/139 | 278/150 |
| fs_hot  | 171/64 | 194/75 | 217/87 | 240/98 | 265/110 | 288/121 | 310/131 | 333/142 |

On the whole macro, at each corner's own supply, the bitline split at the chosen code and at every slower code is listed below in mV (macro bench, CI run on commit 6226949, least over the reads at each code).

| Corner  | Code 1 | Chosen | Chosen + 1 | Code 7 |
|---------|--------|--------|------------|--------|
| tt      | 190.9  | 210.6 (2) | 250.1   | 363.8  |
| ss_cold | 234.1  | 234.1 (1) | 268.5   | 380.4  |
| ff_hot  | 107.6  | 165.8 (3) | 203.8   | 295.7  |
| sf_cold | 168.4  | 183.4 (2) | 218.8   | 314.0  |
| fs_hot  | 175.4  | 199.3 (2) | 240.7   | 368.9  |

Under the kit's local mismatch, the readback bench reads every word of its pattern at the chosen code, the first after one idle cycle from standby and another after two idle cycles, each sample drawing every device of the macro. Its least splits at sense enable and its misreads are listed below (readback bench, CI run on commit 6226949).

| Corner  | Samples | Least latch split (mV) | Least bitline split (mV) | Misread bits |
|---------|---------|------------------------|--------------------------|--------------|
| tt      | 8       | 80.2                   | 150.4                    | 0            |
| sf_cold | 8       | 61.4                   | 125.8                    | 0            |

The least bitline split at the chosen code is 165.8 mV, at ff_hot, against the specification's 60 mV floor, and 14.3 offset sigmas. The least latch split under mismatch is 61.4 mV, at sf_cold, 5.3 offset sigmas. The model's bitline split at the corner's own supply is 11.4 to 46.8 mV from the transistors' at the chosen code (section 13).

## 9. Access time

The access time is the time from clk at half supply to the last q bit at half supply, with 10 fF on each q pin. The figures below are those of the whole macro on transistors at each corner's chosen code and own supply.

| Figure                          | tt        | ss_cold   | ff_hot    | sf_cold   | fs_hot    | Bench, run                          |
|---------------------------------|-----------|-----------|-----------|-----------|-----------|-------------------------------------|
| Clock to q, worst of the reads  | 1.516 ns  | 2.290 ns  | 1.120 ns  | 1.849 ns  | 1.330 ns  | macro, CI run on 6226949            |
| Clock to q, worst of the reads  | 1.516 ns  | 2.290 ns  | 1.120 ns  | 1.849 ns  | 1.330 ns  | pin_timing, `make pins` on 41f72de  |

The specification allows 4 ns at the worst corner.

## 10. Energy per access

A read at the chosen code 2 draws 2.320 pJ from vdd at tt, 1.2 V and 27 C, and a write 1.905 pJ, each over one 6 ns cycle (macro bench, CI run on commit 6226949), against the specification's 2.5 pJ per read. Energy grows with the square of the supply. At the other corners, each at its own supply and chosen code, a read draws 1.853 pJ (ss_cold), 2.950 pJ (ff_hot), 1.874 pJ (sf_cold) and 2.827 pJ (fs_hot), and a write 1.479, 2.438, 1.517 and 2.356 pJ.

## 11. Leakage

The idle leakage is the current into vdd with a checkerboard stored, clk and ce low and every node settled, divided by the 256 bits. It includes the periphery. The input registers keep the last edge's we, addr and din, and the pins can move after it, so each figure is the worst of eight runs: every register holding 0 or every register holding 1, the other inputs (we, addr, din and trim) all low or all high, and q at 0x00 or 0xff (leakage bench, extracted cell and schematic periphery, run outside CI on commit fdfe6d5).

| Condition                   | Per bit    | Whole macro | Worst state                            |
|-----------------------------|------------|-------------|----------------------------------------|
| ff_hot, 1.32 V, 85 C        | 0.990 nA   | 253.4 nA    | registers holding 1, pins low, q 0x00  |
| sf models, 1.32 V, 85 C     | 0.275 nA   | 70.5 nA     | registers holding 1, pins high, q 0x00 |

The specification allows 1 nA per bit at the fast corner, 1.32 V and 85 C. At ff_hot the eight states lie within 1.3 nA of each other (252.2 to 253.4 nA), because every node of the input registers leaks little in both of its states. The other corners were not run again after the control was rebuilt; they leak far less.

## 12. Area

The bitcell and its tile are drawn, and the macro is not, so its area is an estimate. The figures are listed below.

| Item                                  | Size                   | Area        | Source                        |
|---------------------------------------|------------------------|-------------|-------------------------------|
| Bitcell pitch                         | 3.88 x 1.89 um         | 7.33 um2    | drawn tile                    |
| Tile, 4 x 4 live cells, dummy ring and straps | 27.78 x 15.84 um | 440.04 um2 | drawn tile                  |
| Array with replica column, estimate   | 78.22 x 38.52 um       | 3013 um2    | tile pitch, estimate          |
| Periphery, estimate                   |                        | 1370 um2    | schematic device widths       |
| Macro, estimate                       |                        | 4383 um2    | sum of the two                |

The array is estimated from the tile's pitch. It holds 16 rows and 17 columns (16 data columns and the replica column) inside one ring of dummy cells, so 18 rows and 19 columns of cells, and the ring of straps and ties adds 4.50 um to each dimension, as it does in the tile. The periphery is estimated from the schematics. Its 1029 devices, the replica column's included but not its cells, have 763.9 um of channel width, which is multiplied by the area per micron of channel width of the kit's sg13g2_stdcell library (1.79 um2 per um, the sum of the areas of the 78 cells that both its LEF and its CDL list, over the sum of their channel widths). The estimate leaves out the wiring between the blocks and any pin or power ring, so the drawn macro will be larger.

## 13. Real-number model

`rtl/atalis_sram32x8_model.sv` models the macro in SystemVerilog for logic simulation. The module has the name and ports of the macro, with a 3-bit trim input and no supply pins, and uses `timeunit 1ns` and `timeprecision 1ps`. It reads its timing from a parameter file chosen by the plusargs below.

| Plusarg             | Value                                                 |
|---------------------|-------------------------------------------------------|
| `+sram_params=PATH` | Parameter file                                        |
| `+sram_corner=NAME` | Corner whose rows are used (tt, ss_cold, ff_hot, sf_cold, fs_hot) |
| `+sram_vdd_mv=N`    | Supply of those rows, in integer millivolts           |
| `+sram_min_cycle=PATH` | Minimum-cycle table, `tables/minimum_cycle.txt`    |
| `+sram_no_min_cycle` | No minimum-cycle table, for a run that measures that cycle itself (the pin-timing bench's trim); printed |

The parameter file is plain text with one row per corner, supply and code. A `#` starts a comment, and the columns are separated by white space in the order below.

| Column    | Type    | Content                                                            |
|-----------|---------|--------------------------------------------------------------------|
| corner    | name    | Corner                                                             |
| vdd_mv    | integer | Supply in mV                                                       |
| code      | integer | Trim code, 0 to 7                                                  |
| access_ns | real    | Clock edge to q at half supply, in ns                              |
| split_mv  | real    | Bitline split at sense enable, in mV                               |
| latch_mv  | real    | Split on the sense amplifier's latch nodes at sense enable, in mV  |
| snm_mv    | real    | Read SNM of the cell, in mV, the same at every code                |
| cycle_ns  | real    | Least time from an access's clock edge to the next access's, in ns |

Rows for all eight codes must be present for the selected corner and supply. A missing file, plusarg, row or code, a repeated code, or a garbled row (other than eight whole tokens, an integer supply and code and six plain numbers) stops the simulation with `$fatal`. The model bench writes this file as `parameters.txt` in its run folder, from block testbenches at 1.08 V.

The model stores din at a write edge (ce and we high). At a read edge (ce high, we low) q goes to X and takes the addressed word after the access time of the present trim code. A read fails when the code's bitline split is below 90 mV, when its latch split is below 70 mV, when its data has not arrived before the next clock edge, or when the code's read SNM is 0 or below, in which case the read also leaves its word X. Every access (ce high) also fails when its edge comes sooner after the edge of the access before it than the longer of cycle_ns, taken at the code of that earlier access, and the macro's minimum cycle, the longest period of the minimum-cycle table (2.890 ns). A failing read sets all eight bits of q to X and adds one to the integer `failed_reads` of the model instance. A write that comes too soon leaves the addressed word X, because the transistors may keep the old word or not, and is not counted. q is X from time 0 until the first read's data arrives, and holds between reads. An unknown address on a write makes every word unknown. An unknown ce counts as a failed read and starts the cycle of an access, and an access at an unknown trim code holds off the next one for the longest cycle_ns of the eight codes. The model checks no setup or hold time of section 4. Its own cycle_ns is composed from the block testbenches as the later of a read's recovery and a write's clear, less the time the active flop's master takes to close at the next edge, so it covers the read that follows a write; at 1.08 V it is 1.99 to 3.08 ns (model bench, CI run on commit 6226949).

The agreement of the model with the transistors at the chosen code is given below (macro bench, CI run on commit 6226949, model characterized a second time at the corner's own supply; the pin-timing cycle is the corner's row of the minimum-cycle table).

| Corner  | Supply | Access, transistors (ns) | Access, model (ns) | Error (%) | Split, transistors (mV) | Split, model (mV) | Cycle, pin timing (ns) | Cycle, model (ns) | Error (%) |
|---------|--------|--------------------------|--------------------|-----------|-------------------------|-------------------|------------------------|-------------------|-----------|
| tt      | 1.20 V | 1.516                    | 1.502              | 0.92      | 210.6                   | 225.6             | 1.953                  | 2.019             | 3.4       |
| ss_cold | 1.08 V | 2.290                    | 2.259              | 1.37      | 234.1                   | 212.2             | 2.888                  | 3.084             | 6.8       |
| ff_hot  | 1.32 V | 1.120                    | 1.110              | 0.88      | 165.8                   | 211.1             | 1.463                  | 1.490             | 1.9       |
| sf_cold | 1.08 V | 1.849                    | 1.827              | 1.22      | 183.4                   | 172.0             | 2.400                  | 2.516             | 4.8       |
| fs_hot  | 1.32 V | 1.330                    | 1.318              | 0.87      | 199.3                   | 246.1             | 1.703                  | 1.763             | 3.5       |

The access error is held to 10 percent by the specification. The transistor split is the least over the reads at the chosen code, one of which starts from standby. The model's bitline split is 11.4 to 22.0 mV lower at the cold corners and 15.0 to 46.8 mV higher at tt and the hot corners, a difference whose cause was not traced, and its cycle is 1.9 to 6.8 percent from the pin-timing bench's. The trim chooses on the latch split, which the model does not compare with the transistors. The design note "Real-number model: split and cycle against the rebuilt control" gives the four differences between the model's decks and the macro that had put its split 42 to 62 mV low.

## 14. Self-test controller

`rtl/march_cminus.sv` is a March C- controller in synthesisable SystemVerilog that drives the macro's pins from the same clock and checks q. Its pins are listed below.

| Pin       | Direction | Function                                                          |
|-----------|-----------|-------------------------------------------------------------------|
| clk       | in        | The macro's clock; every output changes after a rising edge       |
| rst_n     | in        | Asynchronous reset, active low; every output is 0 while it is low |
| start     | in        | Starts a march when the controller is idle                        |
| done      | out       | Rises when the march ends and holds until the next start or reset |
| fail      | out       | Set by any mismatch, an X or Z on q included, and held            |
| ce, we, addr[4:0], din[7:0] | out | To the macro's pins of the same names                    |
| q[7:0]    | in        | From the macro's q                                                |

The march is {up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)} with the backgrounds 0x00 and 0xff, one access per clock, 320 accesses in all. The q of a read that the macro samples at one edge is compared at the next, so done rises 322 cycles after start. The trim must be set before start, and the clock period must be above the macro's minimum cycle of section 4.

The controller was checked in Icarus on the real-number model and taken through the PDK's stock OpenROAD flow. The results are listed below (bist and flow benches, CI run; the flow's cell count and areas from its final report in the same run).

| Item                                                     | Figure                                                                                           |
|----------------------------------------------------------|--------------------------------------------------------------------------------------------------|
| Fault-free march on the model (tt, code 1)               | passes, done after 322 cycles                                                                    |
| Faults of the list flagged                               | 17 of 19 (4 stuck-at, 3 transition, 5 address-decoder, 5 coupling between words)                 |
| Faults of the list missed, listed                        | 2 (coupling within one word, which solid backgrounds never excite, and a deceptive read disturb) |
| Outputs unknown after reset                              | 0                                                                                                |
| Cells after the flow (sg13g2_stdcell)                    | 190 (2486 um2, 19 flip-flops), core 7225 um2                                                     |
| Routing violations                                       | 0                                                                                                |
| Worst setup slack, slow library, 10 ns clock, 5 % derate | 4.880 ns                                                                                         |
| Worst hold slack, fast library, 5 % derate               | 0.040 ns                                                                                         |
