# Minimum cycle in the real-number model

## 1. Failure

The whole macro has a minimum clock period of 4.447 ns at ss_cold, 1.08 V and 2.223 ns at ff_hot, 1.32 V at code 1, against an access time of 2.250 and 1.116 ns (pin_timing bench, extracted cell, schematic periphery). An access that comes sooner is cleared early by the read before it, and a write is lost without any flag (design note "Pin timing: testbench traps and the cycle limit"). The real-number model checked only that the access time was shorter than the last clock period, so it passed a clock that the transistors fail.

## 2. Cause

After a read, the control is ready for the next access only when the delayed detector (detd) has fallen. Precharge returns after the active state has cleared and sense enable has fallen, the replica bitline recovers only then, the detector falls when the bitline is back near vdd, and detd follows through six inverters with weak pull-ups. The clear is `detd & act`, so a detd that is still high when the next access sets its active state clears that access.

The events of a read from standby are listed below, in ns after its clock edge (whole macro with the control nodes saved, the pin_timing bench's deck at a relaxed period of 6.0 ns at ss_cold and 4.0 ns at ff_hot, extracted cell, schematic periphery, code 1).

| Event                      | ss_cold, 1.08 V | ff_hot, 1.32 V |
|----------------------------|-----------------|----------------|
| Active state set           | 0.600           | 0.296          |
| Detector rises             | 1.414           | 0.711          |
| Precharge returns          | 4.045           | 1.988          |
| Detector falls             | 4.808           | 2.317          |
| Delayed detector falls     | 5.338           | 2.610          |

At a period of 4.36 ns at ss_cold the write after this read sets its active state 0.585 ns after its edge, and detd falls 0.405 ns later. The clear pulse lasts 0.31 ns and the write is lost. At 4.447 ns the overlap is 0.309 ns, the clear pulse lasts only 0.20 ns, and the active state holds (same deck and nodes at both periods). The transistors therefore tolerate an overlap of about 0.3 ns at ss_cold.

## 3. Fix

The characterization now gives a minimum cycle per code, `cycle_ns`, composed at the half-supply crossings as the access time is:

- clock to detector rise, from the control and replica decks, the later of the read from standby and the repeated read
- detector rise to precharge return, from the control deck
- precharge return to detector fall, from the replica deck at each code
- detector fall to detd fall, from a second run of the control deck
- less clock to the active state set, from the control deck

Three changes to the decks were needed to measure these pieces.

- The control deck held its detector high for 1.5 ns, so the detector fell before precharge returned, sense enable fell with it, and precharge returned early. It now holds it for 4.0 ns, and the characterization stops when the detector falls before precharge returns. At 1.08 V it falls 1.41 ns after precharge at ss_cold and 2.26 ns after at ff_hot (`model` bench).
- The replica deck returned precharge 0.3 ns after the end of each read, with stop held high, so the replica wordline was still falling through the wordline enable's 0.5 um pull-ups when precharge returned. The replica cells fought the recovery, which took 1.077 ns at ss_cold, 1.08 V and code 1 against 0.763 ns in the macro, and drove current into the floating array source, which stood at 0.30 V when the next read began. Stop now ends the wordline at the end of each read, and precharge returns 1.0 ns later along the edge that the control deck measured on its own precharge return. The array source stands at 1 mV when the next read begins (replica deck, ss_cold, 1.08 V, code 1).
- A recovery run of the control deck holds the first read alone. Its replica bitline recovers along the replica deck's edge at code 7, placed at the moment the first run returned precharge, and detd is measured from the detector's fall. The run takes 2.1 to 2.8 s and has 150 devices.

The model reads `cycle_ns` as a seventh column of the parameter file. An access whose edge comes less than the previous access's `cycle_ns` after that access's edge fails. A read then returns X on all eight bits and counts in `failed_reads`, and a write leaves its word X.

## 4. Agreement with the macro

The table below compares the composed pieces at code 1 with the macro's events of section 2 (characterization at ss_cold, 1.08 V and at ff_hot, 1.32 V, extracted cell, schematic periphery).

| Piece                                     | ss_cold, macro | ss_cold, decks | ff_hot, macro | ff_hot, decks |
|-------------------------------------------|----------------|----------------|---------------|---------------|
| Clock to detector rise                    | 1.414 ns       | 1.414 ns       | 0.711 ns      | 0.720 ns      |
| Detector rise to precharge return         | 2.631 ns       | 2.651 ns       | 1.277 ns      | 1.286 ns      |
| Precharge return to detector fall         | 0.763 ns       | 0.817 ns       | 0.329 ns      | 0.363 ns      |
| Detector fall to detd fall                | 0.530 ns       | 0.535 ns       | 0.293 ns      | 0.296 ns      |
| Clock to active state set                 | 0.600 ns       | 0.591 ns       | 0.296 ns      | 0.292 ns      |
| Composed cycle                            | 4.738 ns       | 4.825 ns       | 2.314 ns      | 2.373 ns      |
| Minimum period, pin_timing bisection      | 4.447 ns       |                | 2.223 ns      |               |

The model's `cycle_ns` at code 1 is 8.5 percent above the bisection's figure at ss_cold and 6.7 percent above it at ff_hot. The overlap that the transistors tolerate and the composition does not accounts for 0.291 ns of that at ss_cold and 0.091 ns at ff_hot (the macro's composed cycle less its bisection figure). Most of the rest, 87 and 59 ps, is the replica deck's detector fall, which comes 54 and 34 ps later than the macro's. The replica deck lumps the gates that the detector drives into devices with their channels on, as they are while the read lasts, but once the active state has cleared the two wide NAND inputs on det sit on floating stacks and load it less. On the same bitline edge the recovery run's detector falls 31 to 58 ps before the replica deck's, and the characterization stops when the two differ by more than 100 ps.

The cycle grows by about 0.1 ns per code at ss_cold, 1.08 V, because each trim load charges through its switch while the replica bitline recovers. The model's figures at 1.08 V are given below (`model` bench, extracted cell, schematic periphery).

| Corner  | Code 0   | Code 1   | Code 7   | CPU per supply |
|---------|----------|----------|----------|----------------|
| tt      | 3.898 ns | 3.988 ns | 4.520 ns | 45.2 s         |
| ss_cold | 4.721 ns | 4.825 ns | 5.443 ns | 47.6 s         |
| ff_hot  | 3.208 ns | 3.284 ns | 3.726 ns | 43.0 s         |

The tt and ss_cold runs shared the machine with each other. The characterization at ff_hot, 1.32 V takes 41.4 s.

## 5. Effect on the other figures

The repeated read of the replica deck now starts with the array source near 0 V instead of 0.30 V, and its detector comes 3 to 7 ps later at 1.08 V. The model's split grows by 4.7 to 9.5 mV over the codes at tt, ss_cold and ff_hot, 8.2 mV at tt and code 1 (529.0 mV), while its access time moves by at most 1 ps (`model` bench before and after, extracted cell, schematic periphery). The control deck's repeated read moves by at most 1.3 ps.
