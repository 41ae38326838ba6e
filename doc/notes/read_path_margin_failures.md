# Read path with margin: failures met

The read control was rebuilt so that the trim sets the split at sense enable, the wordline falls with sense enable, and precharge returns as soon as the row is down (design note "Read path with margin"). Each failure below was met on the way, in the quick whole-macro runs (macro bench pattern shortened to five to seven accesses, extracted bitcell, every other block schematic) or in the benches named, and is kept with its cause and fix.

## 1. A write with the row up before the write driver

The first cut ended every row through a row enable that also opened it, one stage after arming. At tt the selected row rose 0.26 ns before the write gate wr0, which followed wlen through a 2.4/0.40 um pull-up, so the row read its old data first: both bitlines of the pair fell to ground and four cells of the written word kept their old state (12 readback errors, 4 disturbed cells). The write gates now take precharge release (pcb) in place of wlen, so the write driver holds its bitline low before any row rises.

## 2. A row enable on sixteen select gates

Ending each row through a third input of its select NAND put about 50 fF on the row enable. At ss_cold the row fell 0.26 ns after sense enable and rose 0.26 ns after the enable, and with the enable behind three series PMOS the replica fired before any row was up at every code. The rows went back to the rail and a NAND2 select; the stop now ends them through wlenb, which drives the rail's new pull-down and every row's kill device.

## 3. The pass device's tail

With only the rail pulled down at the stop, the row followed through its PMOS pass device, which stops conducting near a PMOS threshold. At ss_cold the row crossed half supply 1.2 ns after sense enable. The kill device on wlenb (1 um per row) ends the row directly, and the rail falls with it, so the pass device never feeds the row against it.

## 4. A read after a write at ss_cold

The write-enable register's q fell through a 0.3 um pull-down into about 30 um of gate, so after a write the read arming and the amplifiers' precharge release came with the detector, and sense enable fired 60 ps late, at a split of 382 mV at code 0. The register's q pull-down is 0.6 um, which costs no leakage because q idles low.

## 5. Leakage of the new control

The first complete cut leaked 1.275 nA per bit at ff_hot (leakage bench), against 0.950 before, above the specification's 1 nA. A transient of the control alone with each device's drain current saved showed three causes: the wide precharge and rail stacks, whose diffusion leaks about as much as their channels at ff_hot; single idle-off pull-ups of 0.6 to 2 um at minimum length in the stop, clear and act stages; and a stacked actb pull-down, whose middle node leaked more than the single 1.5 um device it replaced. The off-path pull-ups are 0.18 to 0.26 um long and narrower, the precharge stack 0.18 um long, the actb pull-down single again, and open trim loads are held at vdd. With the registers and output latches resized for leakage at the same time (design note "Leakage of the registers and output latches"), the macro leaks 0.950 nA per bit (leakage bench, `signoff run` on commit e3fd63b).

## 6. Leakage cuts on the timing path

The first round of those cuts also narrowed the read arming's pull-up stack and the stop's detector stack. The read arming then rose only as the detector fired, so sense enable came 0.23 ns after the detector at tt and 0.39 ns at ss_cold, and the split at code 0 rose to 340 mV at tt and 470 mV at ss_cold. The read arming is now a NAND3 and one inverter, up well before the detector, and the detector stack is 3 um.

## 7. A write ended before its row was up

At ff_hot the replica fires before the selected row reaches full supply, and a write chain of four plain inverters ended the write about 0.1 ns after the row rose: at the chosen code 6 the pin-timing bench's written word read back inverted and 8 cells kept their old state. The write chain is six inverters whose long pull-ups slow its rising edge only.
