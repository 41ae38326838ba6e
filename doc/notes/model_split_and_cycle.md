# Real-number model: split and cycle against the rebuilt control

## 1. Failure

The model's split at the chosen code was 42 to 62 mV below the transistors' (macro bench, model_split_error_mv, commit 496fad7), 52.5 mV at tt, so the trim chose about one code slower than the macro needed. After the write path and recovery were rebuilt, the model's cycle covered only a read's recovery and came out 28 percent below the pin-timing bench's at tt.

## 2. Cause

The control deck and the column deck were compared with the macro's waveforms at tt, code 4 (macro deck with the control's nodes saved, extracted cell, schematic periphery). Four differences were found, each measured on its own:

- The control deck loaded the replica row with the eight cells' access gates alone. The replica column's sixteen matching devices were left out, and were themselves wired with their drains on rwl. The replica row rose 10.5 ps early in the deck.
- The column deck loaded its row with the fifteen other cells as gate loads at a fixed bias. Its wordline reached 0.931 V 40 ps after half supply, against 0.957 V in the macro, because a conducting access device is in saturation with its source lifted.
- The column deck released precharge with actb, 0.20 ns before the macro does, and shared the footer with the replica's cells, which since the rebuild read before the row. avss rose 11 mV in the first 40 ps against 6 mV in the macro, and the bitlines drooped by the grid's coupling after their precharge was off.
- In the macro, the read arming rdarm reached only 0.74 vdd (tt) and 0.69 vdd (ss_cold) as the detector crossed, so sense enable waited for it. The control deck fires its detector 3.5 ns after the edge, where rdarm is long settled, and so measured the detector to sense enable 7 ps shorter.

A write's recovery sets the cycle of the read that follows it. The active flop's master is held idle while the clear is on, so an edge whose master closes before the clear has ended is lost (pin_timing bench at ss_cold: 0 sense-enable pulses on the read after the write below 2.84 ns).

## 3. Fix

- The control deck copies every device of the replica column that is on rwl, and the replica column's matching devices are gates, half facing a stored 0 and half a stored 1.
- The column deck reads a lumped row (the access device on the 0 side into its driver, the one on the 1 side off) on the whole footer, with the idle cells' drivers and wire on avss, and releases precharge and the arming as the control deck measured them.
- rdarm's stack is 1.0 um and its pull-up 2.0/0.18 um, so it is full 40 ps before the detector at tt and ss_cold, and sense enable follows the detector alone.
- A second control deck runs writes, in which the replica stays quiet, and the model's cycle per code is the later of the read's ready time and the write's clear, less the clock to the closing of the master.

The split error is now 4.6 to 16.9 mV at the five corners (6.3 mV at tt), and the model's cycle is 0.2 to 3.8 percent from the pin-timing bench's (macro bench, model_split_error_mv and model_cycle_error_pct, CI run on commit 8231264).
