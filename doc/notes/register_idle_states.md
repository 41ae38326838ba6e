# Input register: idle leakage in every held state

## 1. Failure

The macro has no standby pin, and between accesses its fourteen input registers keep the last edge's we, addr and din while their pins may have moved since. The leakage bench held every register at 0 with every pin low, the one state in which the register had been sized. Run in all eight idle states (registers holding 0 or 1, pins low or high, q at 0x00 or 0xff), the macro drew 335.1 nA at ff_hot, 1.309 nA per bit, with the registers holding 1 and their pins low (leakage bench, extracted cell, schematic periphery, run outside CI on commit c75db76, which commits the bench failing). The worst group was the registers themselves at 111.3 nA (`scripts/measure_groups.py --state r1_p0_q0`, same circuit), against about 31 nA in the state the bench had used.

## 2. Cause

The register was a master-slave transmission-gate flop. Its high nodes had stacked pull-downs and its low nodes long pull-ups only for clock low, d low and a held 0. Alone at ff_hot it drew 1.78 nA in that state and 6.5 to 7.7 nA in the other three, through the slave's off transmission gate (2.7 nA whenever d differs from the held value), the qb pull-up (0.5/0.13 um, 2.5 nA while holding 1), the q pull-down (0.6 um, 1.0 nA while holding 1) and the mb pull-up (0.3/0.13 um, 1.6 nA with d high).

## 3. Fix

Every node now leaks little in both of its states, and the strong paths that a capture needs are footed by clk, so they are off between accesses:

- The slave takes a 1 through a clocked inverter from m whose NMOS foot is two devices on clk itself, so s falls at the edge without waiting for the local clock phase.
- A 0 is taken by an assist, mb over a stacked clk foot, that pulls q and sb low at the edge. qb rises from sb, and s follows through the clocked inverter's long PMOS, off the output path.
- q and sb are held low between accesses by small stacks on s. Every pull-up path that idles off has a device 0.28 to 0.35 um long.

Alone at ff_hot the register draws 1.69, 1.85, 1.58 and 1.72 nA in its four states (d low or high, holding 0 or 1). The macro draws 252.2 to 253.4 nA in its eight states, at most 0.990 nA per bit, against 0.994 nA per bit in the one state measured before (leakage bench, extracted cell, schematic periphery, run outside CI on commit fdfe6d5).

## 4. Attempts

Each attempt was run as the lone register at ff_hot (four states) and as the register decks of the pin_timing bench at ss_cold, which drive the blocks the registers feed.

| Attempt                                                          | Worst state (nA) | Timing at ss_cold against the old register                |
|------------------------------------------------------------------|------------------|-----------------------------------------------------------|
| Old register's leaky devices made long or stacked                | 4.42             | qb 60 to 170 ps later                                     |
| Transmission-gate slave with stacked NMOS, long PMOS, long pull-ups | 3.22          | q 70 to 120 ps and qb 280 ps later                        |
| Clocked-inverter slave on the local clock phase, stacked everywhere | 2.47          | we's q 180 ps later                                       |
| Clocked-inverter slave footed by clk, sb and q footed by the local phase | 2.78     | qb 70 ps later for a captured 0                           |
| Kept circuit                                                     | 1.85             | every output as fast or faster, setup longer (section 5)  |

The first three keep the old timing only with wide off devices, and the off current of a narrow stacked path (about 0.15 nA) sets a floor of about 1.4 nA for a static register of this kind, so none of them reaches the 1.9 nA per register that the macro's other blocks (223.8 nA at ff_hot) leave. A separate register for the eight data inputs, built on the same lines as a block first cut, leaked at most 1.25 nA alone at ff_hot with a setup of 0.143 ns at ss_cold (the din register deck). It would take about 4.8 nA off the macro and was not adopted, so that one register cell serves every input. A variant of the kept circuit with a local clock phase on the master's PMOS kept the old setup and hold (at most 0.116 and 0.148 ns) and leaked 1.0015 nA per bit in its worst state, over the limit.

## 5. Costs

The master's PMOS and keeper close on clk itself, so the setup of a captured 1 is set by the keeper's pull-up and the sampling window moves earlier. At ss_cold the setup of we, addr and din grows from at most 0.116 to at most 0.244 ns and their hold falls from at most 0.142 to at most 0.057 ns, so the window grows by 43 ps (pin_timing bench). The flow constraints of the self-test controller take the new figures.

The clock input draws 4.98 fC over an edge at ss_cold against 1.79 fC, so the clock pin carries about twice its former load, and the block decks now load it with 4.2 fF for each input register they leave out. With the bench's clock driver the pin's 10 to 90 percent edge in the whole macro is 255 ps at ss_cold, against 115 ps before. In the block decks it is 222 ps, so the decks' clock load is about 30 ps light at ss_cold; it was not calibrated further. The timing control's active flop sees that slower edge, so the hold of ce grows from 0.084 to 0.118 ns and the clock to q from 2.290 to 2.348 ns at ss_cold, although every register output now arrives sooner. The minimum cycle moves by less than its bisection step (pin_timing bench).
