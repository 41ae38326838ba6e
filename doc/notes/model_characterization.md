# Block characterization for the real-number model

## 1. Design

`atalis_sram.characterize` gives the model its access time and split per trim code, and the read SNM, from six short decks of the macro's own blocks. The address deck runs the clock through the addr[1] register and the predecoder, with the gates of four wordline drivers on each select that moves, and records every select edge at ten levels from 10 to 95 percent of its swing. The control deck runs the clock through the timing control, two wordline drivers and the replica row driver to the wordline and the replica wordline. Its row selects come through 1 kΩ from sources that follow the address deck's edges, and its detector is driven late through a copy of the replica's detector. The replica deck runs the replica column at each code from the rail. The column deck reads one column of sixteen cells through the column mux into a sense amplifier that carries the output latch's input gates, with sense enable placed after the wordline by the delay the control and replica decks give. The latch deck drives two output latches from their own sense amplifiers, one reading a 1 and one a 0, and gives the delay from the amplifier's rising output to q at the 10 fF pin load. The SNM deck sweeps two cells on the footer. The events are joined at the half-supply crossings of the row select, the wordline, the replica wordline, the detector, sense enable and the amplifier's output.

Loads outside a deck are gates of the same model and length, summed into one device, and the top level's and tile's wire capacitors are read from the cell files. The storage and bitline wire inside the bitcell is read from the netlist that the sign-off tool hands over, so the extracted cell's wire counts once.

The table below gives the devices and the CPU time of each deck at 1.08 V (`model` bench at tt, extracted cell, schematic periphery). The devices are every transistor that a deck instantiates, inside the blocks' subcircuits and as lumped loads alike. Each characterization writes this table to `decks.txt` in its run folder.

| Deck    | Devices | Lumped loads among them | Runs            | CPU    |
|---------|---------|-------------------------|-----------------|--------|
| address | 72      | 8                       | 1 (three reads) | 1.8 s  |
| control | 150     | 17                      | 1 (three reads) | 4.9 s  |
| recovery | 150    | 17                      | 1 (one read)    | 2.6 s  |
| replica | 138     | 8                       | 8 (two reads)   | 15.3 s |
| latch   | 62      | 2                       | 1               | 0.4 s  |
| column  | 163     | 14                      | 17              | 16.9 s |
| snm     | 14      | 0                       | 1               | 0.2 s  |

The whole characterization takes 43.0 to 47.6 s of CPU per supply at 1.08 V (`model` bench at tt, ss_cold and ff_hot) and 41.4 s at ff_hot, 1.32 V. The replica deck now ends its wordline before precharge returns, which raised the model's split by 4.7 to 9.5 mV (design note "Minimum cycle in the real-number model"), so the split figures of section 2 are those of the decks before that change. The column deck holds more than the "about 150 devices" of section 9 of the atalis-sram architecture: its sixteen cells alone come to 96 devices, and the copies of the rail, the footer share and the row driver with their loads to 29. A smaller column deck would have to take cells out of the column or feed the wordline from a source, and either changes what the deck measures.

## 2. Agreement with the macro bench

The table below compares the model, characterized at each corner's own supply, with the transistor macro bench at code 1. The macro figures at tt, ff_hot and fs_hot come from the `macro` bench's deck run with the inner nodes saved as well (schematic periphery, extracted cell, tile loads); those at ss_cold and sf_cold are the CI run's in section 3 (Results) of the atalis-sram description, where the sf_cold split is the least over codes 1 to 7. The other macro splits are the least over the reads at code 1, one from standby and one after a write. The model figures come from the decks of section 1 (extracted cell, schematic periphery), and section 3.6 gives those of the earlier decks.

| Corner  | Supply | Access, macro | Access, model | Error  | Split, macro | Split, model |
|---------|--------|---------------|---------------|--------|--------------|--------------|
| tt      | 1.20 V | 1.490 ns      | 1.490 ns      | 0.0%   | 607.8 mV     | 591.8 mV     |
| ss_cold | 1.08 V | 2.255 ns      | 2.220 ns      | -1.6%  |              | 454.5 mV     |
| sf_cold | 1.08 V |               | 1.840 ns      |        | 420.5 mV     | 408.3 mV     |
| ff_hot  | 1.32 V | 1.116 ns      | 1.121 ns      | +0.4%  | 640.9 mV     | 625.9 mV     |
| fs_hot  | 1.32 V | 1.300 ns      | 1.305 ns      | +0.4%  | 741.9 mV     | 725.8 mV     |

The macro bench's least split comes from a read after a read at code 2 (584.6 mV at tt, 629.0 mV at ff_hot, 719.5 mV at fs_hot), where the model gives 616.9, 652.8 and 759.1 mV. The model's split grows by 20 to 36 mV per code at these three corners, the macro's by 20 to 34 mV. The remaining difference is about 10 ps of detector to sense enable (167 ps in the control deck at tt, 157 to 164 ps in the macro) and about 10 ps of replica wordline lead over the selected wordline in a repeated read (37 ps against 47 ps).

## 3. Failures met

### 3.1 Trim loads charged from the operating point

The first replica deck read each code once from its operating point, and the replica delay grew by 13.2 ps per code at tt, 1.2 V, against 9.1 ps in the macro bench. A trim load behind an on switch charges only to about a threshold below vdd during precharge, because the switch is an NMOS, so in a read that follows another it gives up less charge. From the operating point it starts at vdd. The replica deck now reads every code twice a period apart, and the repeated read gives 10.3 ps per code.

### 3.2 Rail and predecode history

The rail has no pull-down and is left near a PMOS threshold by the read before, and the predecode of a new row can still be settling when the rail rises. In the macro bench at tt the replica wordline leads the selected one by 29 ps in a read from standby and by 47 ps in a read after a read. A control deck that read the same row twice gave 30 ps and 20 ps. The control deck now reads row 9, row 8 and row 9 again, each time through the register's qb, and gives 31 ps and 37 ps. The model takes the slower of the two reads for the access and the closer sense enable for the split.

### 3.3 avss of a whole row

A column read alone on the whole footer sees almost no avss lift, while a real read draws sixteen columns and eight replica cells through the switch. At tt, 1.2 V, with the first control deck, code 1 read 644 mV of split on the whole footer and 616 mV with the column's share of the switch (one of 24). The column and replica decks now use their share, eight of 24 for the replica.

### 3.4 SNM on a share of the footer

The same share in the SNM deck raised the read SNM at tt, 1.08 V from 213.9 to 228.5 mV. The forcing source drives milliamperes through a cell's driver during the sweep, and a narrow switch turns that into a lift of avss that a row never sees. The SNM deck keeps the whole footer. It gives 213.9 mV there, against 212.2 mV from the `snm` bench's netlist run at tt, 1.08 V, 27 C, and 154.9 mV at ff_hot, 1.08 V, against the `snm` bench's 155.2 mV.

### 3.5 Reads that never resolve

With sense enable ahead of the wordline, the split is near zero and q can stay where it was, so the column deck's sense enable to q has no value. Such a code is kept with its measured split, which fails the read in the model at 90 mV, and with the time q was watched as its access, a lower bound. A read that does not resolve with a split of 90 mV or more stops the characterization.

### 3.6 Decks over the device limit

The first control deck held the input register, the predecoder and the timing control with 216 devices, and the first column deck the output latch with 172, against the "about 150 devices" of section 9 of the atalis-sram architecture. The table below gives those decks at 1.08 V (characterization at tt, extracted cell, schematic periphery).

| Deck    | Devices | Lumped loads among them | Runs            | CPU    |
|---------|---------|-------------------------|-----------------|--------|
| control | 216     | 23                      | 1 (three reads) | 6.9 s  |
| replica | 138     | 8                       | 8 (two reads)   | 15.3 s |
| column  | 172     | 9                       | 17              | 17.9 s |
| snm     | 14      | 0                       | 1               | 0.2 s  |

The address path now has its own deck, and the control deck takes its row selects from sources. The select does not arrive well before the wordline enable. Its half-supply crossing at the driver leads that of wlenb by only 28 to 29 ps at tt, 1.2 V, and by 9 to 16 ps at ss_cold, 1.08 V, while its 10 to 90 percent rise takes 266 ps and 346 ps, so the select is still rising when the rail does. The shape of its edge therefore counts. A source with one linear ramp of the same 10 to 90 percent time moved the clock to wordline by -2.9 ps at ss_cold and the split at code 1 by +2.1 mV. The sources now follow each edge through ten levels, and the clock to wordline stays within 1 ps. The 1 kΩ source and the driver's gate delay the select by 1.4 to 2.2 ps at the five corners, and the control deck stops the characterization when that exceeds 5 ps. The select sources carry only the two real drivers, since the measured edges already hold the wire and the other drivers.

The table below compares the control deck's events before and after the split, in ps after the clock edge (characterization, extracted cell, schematic periphery).

| Event                          | tt, 1.2 V, before | tt, 1.2 V, after | ss_cold, 1.08 V, before | ss_cold, 1.08 V, after |
|--------------------------------|-------------------|------------------|-------------------------|------------------------|
| Wordline, read from standby    | 822.7             | 822.5            | 1221.9                  | 1222.4                 |
| Wordline, read after a read    | 797.3             | 797.2            | 1181.9                  | 1182.9                 |
| Replica wordline, from standby | 791.9             | 791.1            | 1156.5                  | 1155.2                 |
| Replica wordline, after a read | 760.6             | 759.8            | 1096.9                  | 1096.0                 |

The replica wordline now comes 0.8 to 1.3 ps earlier. The row 9 driver turns on a little later behind the source and draws less from the rail while the rail rises, which the replica row sees first. Sense enable therefore follows the wordline by about 1 ps less, and the split at code 1 falls by 0.4 to 2.6 mV.

The output latch has its own deck. The column deck ends at the amplifier's outputs with the latch's input gates on them (five lumped devices), and the latch deck gives the rest of the path from a split of 400 mV. At tt, 1.2 V, the composed sense enable to q is 352.6 ps for a read of 1 and 365.6 ps for a read of 0, against 351.7 and 364.2 ps with the latch in the column deck. The control deck went from 216 to 150 devices and the column deck from 172 to 163, and the CPU per supply is unchanged.

The table below gives the model at code 1 before and after, at 1.08 V (`model` bench) and at each corner's own supply (characterization at that supply), all on the extracted cell with the schematic periphery.

| Corner  | Supply | Access before | Access after | Split before | Split after | CPU before | CPU after |
|---------|--------|---------------|--------------|--------------|-------------|------------|-----------|
| tt      | 1.08 V | 1.8677 ns     | 1.8684 ns    | 522.5 mV     | 520.8 mV    | 41.6 s     | 39.7 s    |
| ss_cold | 1.08 V | 2.2195 ns     | 2.2198 ns    | 457.2 mV     | 454.5 mV    | 50.8 s     | 40.8 s    |
| sf_cold | 1.08 V | 1.8394 ns     | 1.8396 ns    | 410.5 mV     | 408.3 mV    | 41.6 s     | 38.8 s    |
| ff_hot  | 1.08 V | 1.5664 ns     | 1.5668 ns    | 521.3 mV     | 520.6 mV    | 41.1 s     | 39.7 s    |
| fs_hot  | 1.08 V | 1.9048 ns     | 1.9053 ns    | 618.0 mV     | 617.6 mV    | 43.1 s     | 39.8 s    |
| tt      | 1.20 V | 1.4895 ns     | 1.4900 ns    | 593.4 mV     | 591.8 mV    | 42.8 s     | 39.8 s    |
| ff_hot  | 1.32 V | 1.1206 ns     | 1.1207 ns    | 627.7 mV     | 625.9 mV    | 49.3 s     | 38.5 s    |
| fs_hot  | 1.32 V | 1.3043 ns     | 1.3046 ns    | 727.9 mV     | 725.8 mV    | 41.4 s     | 38.1 s    |

The access moves by 0.1 to 0.7 ps and the split by at most 0.6 percent. The CPU before varied by up to 10 s with the load on the machine from one run to the next, and each deck's share at tt, 1.08 V changed by less than 1 s.

### 3.7 Both amplifier outputs past half supply

With the column deck ending at the amplifier, a read that never resolves can no longer be told by q staying where it was. Under the planted fault with the wordline pull-up drawn ten times long, sense enable fires before the wordline, the amplifier sits near balance, and both of its outputs rise past half supply before the wrong one wins. The deck counted that first rise as a resolved read at every code, where the earlier deck's q had not resolved. The column deck now takes the last rise of the output and counts a read only where its outputs end at least half a supply apart in the direction of the data. Under the same fault at tt, 1.08 V (characterization on the netlist with the fault, extracted cell, schematic periphery), every code is again unresolved with a split near zero, so every read fails in the model on its split. An unresolved read's access is now the time the amplifier was watched plus the slower latch delay, still a lower bound.

## 4. Trim on the model

Every corner's characterization at 1.08 V chooses code 1 (`model` bench, all five corners): code 0 passes the march on the model and the guard step adds one. The split at code 1 is 408.3 mV (sf_cold) to 617.6 mV (fs_hot), far above the model's 90 mV, so every slower code passes too. Note that March C- cannot see a read that destroys its cell in the model, because each of its read elements writes the word right after reading it.
