# Block characterization for the real-number model

## 1. Design

`atalis_sram.characterize` gives the model its access time and split per trim code, and the read SNM, from four short decks of the macro's own blocks. The control deck runs the clock through an input register, the predecoder, two wordline drivers and the timing control to the wordline and the replica wordline, with the detector driven late through a copy of the replica's detector. The replica deck runs the replica column at each code from the rail. The column deck reads one column of sixteen cells through the column mux into a sense amplifier and output latch, with sense enable placed after the wordline by the delay the first two decks give. The SNM deck sweeps two cells on the footer. The events are joined at the half-supply crossings of the wordline, the replica wordline, the detector and sense enable.

Loads outside a deck are gates of the same model and length, summed into one device, and the top level's and tile's wire capacitors are read from the cell files. The storage and bitline wire inside the bitcell is read from the netlist that the sign-off tool hands over, so the extracted cell's wire counts once.

The table below gives the devices and the CPU time of each deck at 1.08 V (characterization at tt, extracted cell, schematic periphery).

| Deck    | Devices | Lumped loads among them | Runs            | CPU    |
|---------|---------|-------------------------|-----------------|--------|
| control | 216     | 23                      | 1 (three reads) | 7.2 s  |
| replica | 138     | 8                       | 8 (two reads)   | 16.8 s |
| column  | 172     | 9                       | 17              | 21.4 s |
| snm     | 14      | 0                       | 1               | 0.3 s  |

The whole characterization takes 43 to 47 s of CPU per supply at the five corners (`model` bench). The control and column decks hold more than the "about 150 devices" of section 9 of the atalis-sram architecture: the control deck's timing control, predecoder and input register alone come to 169 devices, and the column's sixteen cells to 96.

## 2. Agreement with the macro bench

The table below compares the model, characterized at each corner's own supply, with the transistor macro bench at code 1. The macro figures at tt, ff_hot and fs_hot come from the `macro` bench's deck run with the inner nodes saved as well (schematic periphery, extracted cell, tile loads); those at ss_cold and sf_cold are the CI run's in section 3 (Results) of the atalis-sram description, where the sf_cold split is the least over codes 1 to 7. The other macro splits are the least over the reads at code 1, one from standby and one after a write.

| Corner  | Supply | Access, macro | Access, model | Error  | Split, macro | Split, model |
|---------|--------|---------------|---------------|--------|--------------|--------------|
| tt      | 1.20 V | 1.490 ns      | 1.490 ns      | 0.0%   | 607.8 mV     | 593.4 mV     |
| ss_cold | 1.08 V | 2.255 ns      | 2.220 ns      | -1.6%  |              | 457.2 mV     |
| sf_cold | 1.08 V |               | 1.839 ns      |        | 420.5 mV     | 410.5 mV     |
| ff_hot  | 1.32 V | 1.116 ns      | 1.121 ns      | +0.4%  | 640.9 mV     | 627.7 mV     |
| fs_hot  | 1.32 V | 1.300 ns      | 1.304 ns      | +0.3%  | 741.9 mV     | 727.9 mV     |

The macro bench's least split comes from a read after a read at code 2 (584.6 mV at tt, 629.0 mV at ff_hot, 719.5 mV at fs_hot), where the model gives 618.5, 654.6 and 761.1 mV. The model's split grows by 20 to 36 mV per code at these three corners, the macro's by 20 to 34 mV. The remaining difference is about 10 ps of detector to sense enable (167 ps in the control deck at tt, 157 to 164 ps in the macro) and about 10 ps of replica wordline lead over the selected wordline in a repeated read (37 ps against 47 ps).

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

## 4. Trim on the model

Every corner's characterization at 1.08 V chooses code 1 (`model` bench, all five corners): code 0 passes the march on the model and the guard step adds one. The split at code 1 is 410.5 mV (sf_cold) to 617.9 mV (fs_hot), far above the model's 90 mV, so every slower code passes too. Note that March C- cannot see a read that destroys its cell in the model, because each of its read elements writes the word right after reading it.
