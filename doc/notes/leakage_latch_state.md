# Leakage bench: output latches left to the operating point

## 1. Failure

The leakage bench held the cells and the control in their idle states but not the output latches. Their state was whatever the operating point found, and the per-group measurement read the latch group at 18.2 nA in one run and 23.9 nA in another at ff_hot, about 0.02 nA per bit of the macro's figure.

## 2. Fix

A checkerboard word reads as 0x00 or 0xff, so the bench now starts the eight latches at q = 0 in one run and at q = 1 in a second, and reports the worse. At ff_hot the two runs read 242.41 and 243.29 nA (leakage bench, extracted bitcell, schematic periphery), so the figure stays 0.950 nA per bit. The per-group measurement takes the q = 1 state.

At the crossing of the sf models with 1.32 V and 85 C the figure fell from 0.283 to 0.258 nA per bit (leakage bench, same netlists, run once with the change). The earlier run did not record where its latches had started, so the cause of the difference was not traced further.
