# Write integrity

## 1. Result

A write now flips its cell while the row is open at all five corners. The write bench writes four cells of bit 0 in turn (0s and 1s, both columns, rows in all four pb groups), the first at 6 ns and the rest at the corner's own minimum cycle plus 10 percent, with a read between the second and third write. The table below gives its nominal figures before and after the change. The low node is the worst written cell's new low node as its row falls through half supply, the margin is its new high node above the trip point of the other half-cell, and the lead is the written line at half supply ahead of the row at half supply.

| Corner  | Lost before | Lost after | Low node before (%) | Low node after (%) | Margin before (mV) | Margin after (mV) | Lead before (ps) | Lead after (ps) |
|---------|-------------|------------|---------------------|--------------------|--------------------|-------------------|------------------|-----------------|
| tt      | 2 of 4      | 0          | 5.7                 | 0                  | -161               | 639               | -266             | 121             |
| ss_cold | 0           | 0          | 2.3                 | 0                  | 44                 | 537               | -374             | 164             |
| ff_hot  | 2 of 4      | 0          | 7.7                 | 0                  | -195               | 753               | -213             | 90              |
| sf_cold | 1 of 4      | 0          | 5.9                 | 0                  | -44                | 524               | -331             | 106             |
| fs_hot  | 2 of 4      | 0          | 4.3                 | 0                  | -138               | 757               | -223             | 127             |

With the kit's mismatch, two samples of the old circuit at tt lost 1 and 2 of the 4 writes. Three samples of the new circuit at each of the five corners lost none, and the smallest high-node margin over them was 511 mV (sf_cold). The lines of the unselected column of the pair now stay above 215 mV (ss_cold) to 405 mV (ff_hot) in a write, where they reached ground before.

The table was taken on the write path alone, before it was merged with the rebuilt recovery. On the final circuit, with the write drivers on a copy of act of their own, the lead is 155 to 279 ps, the high-node margin 522 to 747 mV and no write is lost at any corner, nominal or in three mismatch samples (write bench, CI run on commit 8231264).

## 2. Cause

The write-mux gates followed precharge release through a NAND3 and a weak pull-up, so the written line reached half supply 100 to 370 ps after the selected row. The row read the cell first and pulled the line on its low side down, and the driver then pulled only the written line while the twin line floated. Both lines of the pair ended near ground and the cell was left with both nodes low when the row fell.

## 3. Fix

The driver is enabled from act through a NAND4 (act, weq, the column's address, stopb) and a 5.0/0.26 um pull-up on each write-mux gate, and the stop turns it off four gates before precharge returns. Cross-coupled 0.3 um PMOS keepers on each pair hold the twin line at vdd once the written line falls. 0.3 um NMOS clamps gated by the other column's write-mux gate hold the half-selected lines near vdd minus a threshold. Both have vdd on both sides between accesses, so they add no leakage. Their junctions load every bitline in a read, so they are kept small. At 0.5 um each the trim on the model chose code 6 at tt. At 0.3 um it chooses code 5, as it does with neither, so the move from code 4 before the change comes from the rest of it, of which the 22 ps later row is the largest read-side part.

Two failures were met on the way. With act alone the written line fell only 30 to 100 ps ahead of the row, because the driver's foot was gated by weq and its register's output rose over about 0.7 ns into eight 2.4 um gates. The foot is now gated by pcb (1.0 um), which rises one gate after the active state, and weq drives only the control. The extra pcb load delays the row by 22 ps at tt. A first chain from the rail ended in a 0.15/0.40 um pull-up, and detw rose so slowly against the stop latch's pull-up that the row fell 0.28 ns later at tt than with the present chain, whose last stage is strong.

## 4. Open points

The row is up 0.45 ns at tt and 0.69 ns at ss_cold, against 0.11 and 0.17 ns from the row's rise to the flip. Most of the rest is the stop latch's write side, two 1.0 um NMOS in series against the stop's load and the 6 um pull-up of wlenb, which takes 0.3 ns at tt from detw to the row's fall. The chain from the rail to detw is already near its shortest, so a shorter pulse needs a wider write pull-down in the stop latch. The pin-timing bench was run again on the final circuit (design note "Replica and recovery", section 6).
