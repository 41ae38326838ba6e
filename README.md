# atalis-sram

atalis-sram is `atalis_sram32x8`, a 32-word by 8-bit synchronous SRAM hard macro on IHP SG13G2 for the line buffer of an image-sensor readout chip. It runs on sg13_lv devices from 1.08 to 1.32 V and from -20 to 85 C. A rising clock edge starts a read or a write, and every event after the edge is self-timed. Sense enable comes from a replica bitline whose load is set by a 3-bit trim code that production chooses.

The 6T cell is sized from the closed-form static-noise margin of Seevinck, List and Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells" (eq. (2) with k from eq. (B11)), and its SNM is measured from rotated butterfly curves by the project's own Python code. Every block is a hand-written SPICE subcircuit on the PDK's devices.

## 1. Block diagram

```
 clk ce we addr[4:0] din[7:0]                      trim[2:0]
   |   |  |     |        |                             |
   |  input registers (input_flop x14, ce in the control)
   |   |  |     |        |                             |
 timing_control -- pcb, fen, wlvdd      array_footer   |
   |   |      \                          (avss)        |
   |   |       wlen                                    |
   |  predecoder -> 16 wl_driver -> sram_array 16 x 16   replica_column
   |                               precharge x16         (16 cells, trim loads,
   |                                    |                 detector -> det)
   |                      column_io x8 (2:1 mux, write driver)
   |                                    |
   +------ sae <- det ----------> sense_amp x8
                                        |
                                 output_latch x8 -> q[7:0]
```

Bit i of a word is stored on columns 2i and 2i+1, and addr[0] selects the column of the pair. Between accesses every bitline is held at vdd by static precharge, and the array source avss floats up to a clamp level of about 0.33 to 0.40 V that cuts cell leakage.

## 2. Pins

The macro's pins are listed below.

| Pin       | Direction | Function                                                  |
|-----------|-----------|-----------------------------------------------------------|
| clk       | in        | Rising edge starts an access                              |
| ce        | in        | Chip enable, sampled at the edge                          |
| we        | in        | Write enable, sampled at the edge                         |
| addr[4:0] | in        | addr[0] selects the column of the pair, addr[4:1] the row |
| din[7:0]  | in        | Write data, sampled at the edge                           |
| trim[2:0] | in        | Replica load code, static, 0 is the fastest               |
| q[7:0]    | out       | Read data, held through writes and idle cycles            |
| vdd, vss  | supply    | 1.08 to 1.32 V                                            |

## 3. Results

The figures below come from the project's benches through `signoff`, on the schematic (no block is drawn yet), with the array's bitline and wordline wire loads estimated per cell. The macro reads at trim code 1 and every slower code, because the trim and the model that chooses the code are not built yet.

| Row | Limit | Figure | Where | Bench |
|-----|-------|--------|-------|-------|
| Read SNM, worst corner, cell in a read row on the footer | at least 130 mV | 155.1 mV | ff_hot, 85 C, 1.08 V | snm |
| Read SNM under mismatch, mean minus 3 sigma of 50 samples | at least 40 mV | 108.2 mV | ff_hot, 1.08 V | snm |
| Read SNM spread from 1.08 to 1.32 V (stretch) | at most 20 mV | 19.3 mV (212.2 to 231.5 mV) | tt | snm_supply |
| Write trip on the bitline, worst | at least 200 mV | 341.3 mV | ss_cold, -20 C, 1.08 V | write_trip |
| Idle leakage per bit, checkerboard, settled | at most 1 nA | 0.998 nA (no margin) | ff_hot, 1.32 V, 85 C | leakage |
| Sense-amplifier offset sigma, 30 samples | at most 15 mV | 7.39 to 7.60 mV | all five corners | sa_offset |
| Readback errors at typical | 0 | 0 | tt | macro |
| Readback errors, codes 1 to 7 | 0 | 0 | all five corners | macro |
| Cells changed by reads | 0 | 0 | all five corners | macro |
| Bitline split at sense enable, least over all reads | at least 60 mV | 379 mV (503 mV at tt) | sf_cold | macro |
| Clock to data out at code 1 | at most 4 ns | 3.00 ns (1.94 ns at tt) | ss_cold | macro |
| Energy per read | at most 2.5 pJ | 2.40 pJ | tt, 1.2 V, 27 C | macro |
| Timing control idle after a supply ramp | 0 | 0 | all five corners | powerup |
| Hold SNM at the standby avss (project row) | at least 130 mV | 313.8 mV | sf_cold | standby |
| Settled standby avss (project row) | at most 500 mV | 325.7 to 403.9 mV | all five corners | standby |
| Model agreement, March C- on the model, self-test, controller flow | as specified | not built | | pending |

The read SNM rows come from `signoff sim signoff/sram.toml snm` after its sweep was changed to a slow ramp (see the design note "Read SNM bench: the row went metastable at one corner"), and the spread from `snm_supply` at tt; every other figure comes from one whole `signoff run signoff/sram.toml`. The leakage row is met with no margin: the periphery at ff_hot uses nearly all of the 1 nA per bit (see the design note "Macro idle leakage: first cut over the limit"). The split is far above its limit at code 1 at every corner, so the replica's base load leaves access time unused; the trim is still to be sized against the model. None of the runs at the crossings of the ranges (slow and cold at high supply, fast and hot at low supply) has been made.

Every row that is not met, and every part of the specification not built yet, stands in `signoff/pending` with its reason.

## 4. Cell sizing

The cell has r = 2.1 (driver 0.42/0.13 um against access 0.20/0.13 um) and a long pull-up (0.15/0.40 um), which gives q of 0.11 to 0.15 in a square-law fit at half supply. `python3 -m atalis_sram.sizing` tabulates eq. (2) and a square-law write trip for r from 1.5 to 3 and q from 0.1 to 0.4 at each corner, with VT fitted from the generated gm/ID table. At r = 2, q = 0.1 eq. (2) gives 152 mV at ff_hot and 1.08 V, the worst corner, and the write trip is 310 mV there. A larger q flattens eq. (2) over supply (its flat point at ff_hot is near q = 0.3) but lowers the write trip by about 40 mV per 0.1. The simulated SNM already varies by less than 20 mV over supply at tt with q near 0.1, so the long pull-up was kept for write margin and leakage. Eq. (2) has no value at 1.08 V at the cold corners, where the radicand of k is negative, and the table says so.

## 5. Use

Two commands each set up what they need on a fresh machine (a Python virtual environment under `build/`, with the packages of `requirements.txt`):

| Command     | What it does                                                             |
|-------------|--------------------------------------------------------------------------|
| `make macro` | Regenerates the array netlist and tables, then simulates the whole macro at tt and prints its figures |
| `make test`  | Regenerates them, runs the pytest cases, then `signoff run` on every configuration in `signoff/` |

`signoff` is a required tool. It is installed on the project's machines, not by this repository, and it judges every bench against the locked limits in `signoff/sram.limits.toml`. Only a last line of `SIGNOFF PASS` means the macro is signed off; `SIGNOFF OPEN` means every failing item is on the pending list. ngspice and the IHP SG13G2 PDK under `PDK_ROOT` are required as well.

## 6. Files

The repository is laid out as below.

| Path                | Contents                                                         |
|---------------------|------------------------------------------------------------------|
| `cells/`            | One hand-written subcircuit per block; `sram_array.spice` is generated by `scripts/make_array.py` |
| `benches/`          | ngspice decks of the deck benches                                |
| `atalis_sram/`      | SNM measurement, cell sizing, and the command benches (macro, leakage, powerup, standby post) |
| `tables/`           | Sizing decks and the generated gm/ID, off-current and delay tables (`scripts/make_tables.py`) |
| `signoff/`          | Sign-off configuration, locked limits and the pending list       |
| `tests/`            | pytest cases; `tests/cases/` holds inputs written for them       |
| `doc/`              | Design review table and notes on design failures                 |

## 7. Run time

The CI run on a clean clone (`.ci/run` with an empty HOME: set-up, generated files, 51 pytest cases, then `signoff run signoff/sram.toml` at the five corners with mismatch samples) took 9 min 11 s of wall time and 53 min of CPU time (3150 s user, 29 s system) on eight cores; the sign-off's spec stage took 514 s of it. In the whole sign-off run before the last change to the SNM benches, which left the macro unchanged, the macro transient (one ngspice thread per corner) took 218 s (ss_cold) to 245 s (ff_hot) of wall time, 232 s at tt, with 313 to 358 time steps per clock cycle (336 at tt).
