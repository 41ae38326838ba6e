# Read path with margin

## 1. Design

A rising edge with ce high sets the active flop. Its actb falls and, in one stage each, releases the bitline precharge (pcb), raises the footer gate (fen) and starts the arming. The access is armed once the replica detector has been seen low while active, so a detector still high from the access before can neither stop nor clear the new one. Unarmed, the replica row stays off and a second replica precharge device holds the replica bitline at vdd, which also frees a control that powers up active with the replica bitline low.

The wordline rail is the output of an inverter driven by wlenb, a NAND3 of pcb, fen and the inverse of the stop. The selected row follows the rail through its pass device. The replica row is a NOR3 of its own enable (a NAND2 of pcb and fen), the arming and the stop, so it rises one strong stage after the enable while a real row waits for the rail and its pass device, and the replica leads every row. Eight replica cells discharge the replica bitline, and the trim code adds access-device drains to it through PMOS switches, which pass a full level. An open load is held at vdd.

The stop is a latch set by the detector itself in a read, and by the detector delayed through the write chain in a write, and held until the access is disarmed. Sense enable is a second latch, one gate after the detector, in parallel with the stop. The stop raises wlenb, which pulls the rail down and turns on every row's kill device, so the wordline falls with sense enable and the pass device never feeds the row against its kill device.

Four inverters after the stop, the bitline and replica precharge return (pcb falls), once the row is down. The clear is the stop and that delayed stop, one gate later. It ends the read arming, and with it sense enable, and clears the active flop. The amplifiers have a precharge of their own (spcb), released for a read and held on through every write, which returns only after sense enable has fallen. The write drivers are gated by pcb, so a written bitline is low before any row rises.

## 2. Figures

The figures below come from the macro bench at the five corners on commit 318dd55 and the pin-timing bench at the five corners on commit e3fd63b, whose circuits are the same (extracted bitcell, tile loads, every other block schematic), and from `make groups` on e3fd63b.

| Figure                                         | Before the rebuild      | After                    | Target          |
|------------------------------------------------|-------------------------|--------------------------|-----------------|
| Split at sense enable, chosen code             | 402 to 626 mV (code 1)  | 168 to 221 mV            | 90 to 250 mV    |
| Split per trim step                            | about 20 mV             | 30 to 40 mV              |                 |
| Chosen code                                    | 1 at every corner       | 3 to 6                   |                 |
| Wordline after sense enable, tt                | 0.11 ns                 | 72 ps (worst read)       | at most 60 ps   |
| Wordline after sense enable, ff_hot            |                         | 40 ps                    | at most 60 ps   |
| Low bitline's further fall, tt                 | 181 mV                  | 180 mV                   |                 |
| Energy per read, tt                            | 2.488 pJ                | 2.147 pJ                 | at most 2.0 pJ  |
| Energy per write, tt                           | 2.85 to 2.92 pJ         | 2.333 pJ                 | at most 2.2 pJ  |
| Leakage per bit, ff_hot                        | 0.950 nA                | 0.950 nA                 | at most 0.85 nA |
| Clock to q at the chosen code, ss_cold         | 2.255 ns                | 2.176 ns                 | at most 2.3 ns  |
| Minimum clock period, longest corner (ss_cold) | 4.447 ns (code 1)       | 4.660 ns (code 7)        | at most 3.2 ns  |
| Sense amplifier offset sigma                   | 7.4 to 7.6 mV           | 9.6 to 9.9 mV            | near 10 mV      |

## 3. Targets missed

Five targets are missed (energy per read and per write, leakage, the wordline's fall at tt and the minimum cycle), and they stand in `signoff/pending`. Each attempt below is one whole-macro run of the short pattern at tt and ff_hot or ss_cold, or one idle run of `make groups` at ff_hot, on the circuit of that moment.

| Attempt | Change                                                           | Wordline after sense enable, tt | Leakage (nA/bit) |
|---------|------------------------------------------------------------------|---------------------------------|------------------|
| 1       | row enable into each select gate, stop through it                | 115 to 117 ps                   |                  |
| 2       | stop into wlenb, rail pull-down and kill device, 4 um stop stack | 45 to 73 ps                     | 1.275            |
| 3       | read arming in the stop and sense-enable stacks, sense enable slowed to match | 51 to 69 ps         |                  |
| 4       | off-path devices narrow and long                                 | 38 to 56 ps                     | 1.017 to 1.054   |
| 5       | registers and output latches for leakage, write chain            | 72 ps (macro bench)             | 0.950            |

Wordline. The stop reaches the row through wlenb and the kill device, one stage more than sense enable has after the detector, and wlenb carries the rail's header and pull-down and sixteen kill devices. At ff_hot the row falls 40 ps after sense enable, and at tt the codes at and below the chosen one meet 60 ps (attempt 4), but the worst read, at code 7, misses it by 12 ps once the off-path devices are sized for leakage.

Energy. The sense amplifiers and the restore now take 0.55 pJ less, but the control takes 0.13 pJ more (`make groups`), and a write still drives a full bitline swing on eight columns. A lower figure needs a lighter wlenb or a rail per predecoded group, which the next drawn blocks will change anyway.

Leakage. The new control's arming, held stop, rail pull-down and write chain add about 18 nA at ff_hot, which the resized registers and output latches (19.9 nA less) only pay back. Each further cut on the control's path slowed the read arming or the stop and moved the split out of its window (failures 5 and 6 of the design note "Read path with margin: failures met").

Minimum cycle. The pin-timing bench's pattern fails first at the read that follows a write. At ss_cold the write chain holds the row for about 0.9 ns after the detector, because its long pull-ups must still give ff_hot, where the replica fires before the row is fully up, about 0.4 ns, and the replica row stays on for the whole write, so the replica bitline is fully discharged and recovers only about 0.8 ns after precharge returns. The next access waits for it to be armed. Ending the replica row at the detector in a write and a write chain that tracks the row rather than the replica are the levers left, and neither was tried.
