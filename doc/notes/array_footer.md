# Array footer: first cut missed the read and leakage budgets

## 1. Design

The array footer connects the common source node avss of the 272 cells (256 array cells and 16 replica cells) to vss during an access. In standby its switch is off and avss floats up until the leakage of the cells equals what the footer carries, which sets a bias that cuts the cells' leakage. The first cut used a 4 um NMOS switch (ng=4) and a diode-connected 1/0.13 um NMOS as the standby clamp.

## 2. Failure

The first cut was simulated in ngspice on the schematic. The read figure is a DC bound, with the 16 cells of one row and 8 replica cells accessed and every bitline held at vdd. The leakage figure is the vdd current of the cells and footer at the standby operating point, with a checkerboard stored, and is divided by the 256 bits. The results are listed below.

| Figure                              | Corner | First cut              | Budget               |
|-------------------------------------|--------|------------------------|----------------------|
| avss during a read, DC bound        | ff_hot | 243 mV                 |                      |
| avss during a read, DC bound        | fs_hot | 229 mV                 |                      |
| Standby avss                        | ff_hot | 233 mV                 |                      |
| Standby current of array and footer | ff_hot | 128.6 nA (0.50 nA/bit) | 115 nA (0.45 nA/bit) |

## 3. Cause

The 4 um switch is about 175 ohm at ff_hot, while a row being read draws about 2 mA with its bitlines still high (89 uA per cell).

The leakage estimate in section 5 (Bitcell) of the atalis-sram architecture, about 0.3 nA per cell with avss at 0.25 V, is optimistic. The simulated leakage at ff_hot is 0.45 nA per cell at 0.25 V and 0.40 nA per cell at 0.30 V. Of the 0.45 nA, the off pull-up carries 0.16 nA, which does not fall with avss, and the off driver still carries 0.26 nA. The array budget therefore needs avss of at least about 0.28 V at ff_hot. The 1/0.13 um diode-connected NMOS settles at 0.23 to 0.26 V over the corners, and even a minimum 0.15/0.13 um one settles at only 0.26 V at ff_hot.

## 4. Fix

The switch was widened to 30 um (ng=10, about 24 ohm at ff_hot, 40 fF of gate). The clamp was replaced by a 0.5/0.5 um PMOS with gate and drain at vss and its nwell at vdd. The reverse body bias of about 1 V makes it weak enough to hold avss at 0.31 to 0.39 V. The same PMOS with its nwell on its source settles at 257 mV at ff_hot and draws 121 nA, which still misses the budget. The results with the fix are listed below. The 32-cell rows have all 16 replica cells read with the row, and the transient has 20 fF bitlines released by their precharge devices as the wordline rises.

| Figure                                   | Corner  | Fixed footer          |
|------------------------------------------|---------|-----------------------|
| avss during a read, DC bound, 24 cells   | ff_hot  | 43 mV                 |
| avss during a read, DC bound, 32 cells   | ff_hot  | 56 mV                 |
| avss during a read, transient, 32 cells  | ff_hot  | 43 mV                 |
| Standby avss                             | ff_hot  | 383 mV                |
| Standby current of array and footer      | ff_hot  | 90.3 nA (0.35 nA/bit) |
| Hold SNM at the standby avss             | sf_cold | 319 mV                |

The read SNM of the snm bench moved by less than 4 mV between a 20 um switch and a 1 mm switch at ff_hot and fs_hot, so the avss rise during a read is not what limits the switch width. The width was kept so that a read lifts avss by only a few tens of millivolts and the gate stays near 40 fF.
