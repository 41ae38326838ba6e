# Crossings of the supply and temperature ranges

The sign-off corners pair each process with one end of the supply range and one end of the temperature range. The runs below take each process to the other pairings that the ranges allow (1.08 to 1.32 V, -20 to 85 C), with every block's shortest bench run once at each crossing and the whole macro at the first three. They are made outside CI by `make crossings`. Every run simulated the extracted sram_cell and the schematics of the other blocks, with the drawn tile's extracted bitline and wordline wire loads. The figures were taken on 26ee235 (as committed), except those of the leakage bench, which were taken on 61d9d65 after its deck was made to converge at sf, 1.32 V, 85 C; that commit changed only the order in which the leakage deck tries its solvers.

## Crossings

Each crossing uses the models of the locked corner of the same process, and sets the supply and temperature in its place.

| Process | Corner models | Supply | Temperature | Macro run |
|---------|---------------|--------|-------------|-----------|
| ss | ss_cold | 1.32 V | -20 C | yes |
| ss | ss_cold | 1.08 V | 85 C | yes |
| ff | ff_hot | 1.08 V | 85 C | yes |
| ff | ff_hot | 1.32 V | -20 C | no |
| sf | sf_cold | 1.32 V | 85 C | no |
| fs | fs_hot | 1.08 V | -20 C | no |

## Benches

| Bench | Block | Run |
|-------|-------|-----|
| snm | cell read margin | nominal, the mismatch row left out |
| write_trip | cell and column write | nominal |
| sa_offset | sense amplifier | 30 mismatch samples, offset sigma |
| standby | footer and clamp | nominal |
| leakage | whole macro idle | nominal |
| powerup | timing control start-up | nominal |
| macro | whole macro | nominal |

The `snm_supply` bench is not run at the crossings, because it sweeps the supply itself.
Rows whose limit the specification sets at one corner alone are judged here against the same limit, which is marked with that corner. A figure that no row judges is shown as printed.

## Results

| Crossing | Bench | Row or figure | Value | Limit | Status |
|----------|-------|---------------|-------|-------|--------|
| ss, 1.32 V, -20 C | snm | read_snm | 286.2 mV | at least 130 mV | met |
| ss, 1.32 V, -20 C | write_trip | write_trip | 491.1 mV | at least 200 mV | met |
| ss, 1.32 V, -20 C | write_trip | trip_bl | 0.49108 | none | printed |
| ss, 1.32 V, -20 C | sa_offset | sa_offset_sigma | 7.465 mV | sigma of 30, at most 15 mV | met |
| ss, 1.32 V, -20 C | sa_offset | sa_resolve_ps | 157.98 to 169.15, sigma 3.06 | none | printed |
| ss, 1.32 V, -20 C | standby | standby_hold_snm | 393 mV | at least 130 mV | met |
| ss, 1.32 V, -20 C | standby | standby_avss | 449.2 mV | at most 500 mV | met |
| ss, 1.32 V, -20 C | leakage | leakage_per_bit | 0.006047 nA | at most 1 nA (set at ff_hot) | met |
| ss, 1.32 V, -20 C | leakage | idle_current_na | 1.548 | none | printed |
| ss, 1.32 V, -20 C | powerup | startup | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | macro | readback_typical | 0 | at most 0 (set at tt) | met |
| ss, 1.32 V, -20 C | macro | readback | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | macro | read_disturb | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | macro | bitline_split | 599.9 mV | at least 60 mV | met |
| ss, 1.32 V, -20 C | macro | access_time | 1.383 ns | at most 4 ns | met |
| ss, 1.32 V, -20 C | macro | read_energy | 2.957 pJ | at most 2.5 pJ (set at tt) | unmet |
| ss, 1.32 V, -20 C | macro | model_agreement | none | at most 10 % | pending |
| ss, 1.32 V, -20 C | macro | bitline_overshoot_mv | 237.85 | none | printed |
| ss, 1.32 V, -20 C | macro | steps_per_cycle | 354.82 | none | printed |
| ss, 1.08 V, 85 C | snm | read_snm | 221.9 mV | at least 130 mV | met |
| ss, 1.08 V, 85 C | write_trip | write_trip | 394.2 mV | at least 200 mV | met |
| ss, 1.08 V, 85 C | write_trip | trip_bl | 0.39424 | none | printed |
| ss, 1.08 V, 85 C | sa_offset | sa_offset_sigma | 7.543 mV | sigma of 30, at most 15 mV | met |
| ss, 1.08 V, 85 C | sa_offset | sa_resolve_ps | 270.36 to 291.52, sigma 5.68 | none | printed |
| ss, 1.08 V, 85 C | standby | standby_hold_snm | 298.7 mV | at least 130 mV | met |
| ss, 1.08 V, 85 C | standby | standby_avss | 384.2 mV | at most 500 mV | met |
| ss, 1.08 V, 85 C | leakage | leakage_per_bit | 0.0448 nA | at most 1 nA (set at ff_hot) | met |
| ss, 1.08 V, 85 C | leakage | idle_current_na | 11.469 | none | printed |
| ss, 1.08 V, 85 C | powerup | startup | 0 | at most 0 | met |
| ss, 1.08 V, 85 C | macro | readback_typical | 0 | at most 0 (set at tt) | met |
| ss, 1.08 V, 85 C | macro | readback | 0 | at most 0 | met |
| ss, 1.08 V, 85 C | macro | read_disturb | 0 | at most 0 | met |
| ss, 1.08 V, 85 C | macro | bitline_split | 466.6 mV | at least 60 mV | met |
| ss, 1.08 V, 85 C | macro | access_time | 2.334 ns | at most 4 ns | met |
| ss, 1.08 V, 85 C | macro | read_energy | 1.957 pJ | at most 2.5 pJ (set at tt) | met |
| ss, 1.08 V, 85 C | macro | model_agreement | none | at most 10 % | pending |
| ss, 1.08 V, 85 C | macro | bitline_overshoot_mv | 168.7 | none | printed |
| ss, 1.08 V, 85 C | macro | steps_per_cycle | 311.09 | none | printed |
| ff, 1.08 V, 85 C | snm | read_snm | 155.2 mV | at least 130 mV | met |
| ff, 1.08 V, 85 C | write_trip | write_trip | 484.2 mV | at least 200 mV | met |
| ff, 1.08 V, 85 C | write_trip | trip_bl | 0.48424 | none | printed |
| ff, 1.08 V, 85 C | sa_offset | sa_offset_sigma | 7.603 mV | sigma of 30, at most 15 mV | met |
| ff, 1.08 V, 85 C | sa_offset | sa_resolve_ps | 184.04 to 194.93, sigma 3.08 | none | printed |
| ff, 1.08 V, 85 C | standby | standby_hold_snm | 262 mV | at least 130 mV | met |
| ff, 1.08 V, 85 C | standby | standby_avss | 428.3 mV | at most 500 mV | met |
| ff, 1.08 V, 85 C | leakage | leakage_per_bit | 0.8241 nA | at most 1 nA (set at ff_hot) | met |
| ff, 1.08 V, 85 C | leakage | idle_current_na | 210.96 | none | printed |
| ff, 1.08 V, 85 C | powerup | startup | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | macro | readback_typical | 0 | at most 0 (set at tt) | met |
| ff, 1.08 V, 85 C | macro | readback | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | macro | read_disturb | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | macro | bitline_split | 524.8 mV | at least 60 mV | met |
| ff, 1.08 V, 85 C | macro | access_time | 1.567 ns | at most 4 ns | met |
| ff, 1.08 V, 85 C | macro | read_energy | 2.102 pJ | at most 2.5 pJ (set at tt) | met |
| ff, 1.08 V, 85 C | macro | model_agreement | none | at most 10 % | pending |
| ff, 1.08 V, 85 C | macro | bitline_overshoot_mv | 160.71 | none | printed |
| ff, 1.08 V, 85 C | macro | steps_per_cycle | 321.91 | none | printed |
| ff, 1.32 V, -20 C | snm | read_snm | 214.7 mV | at least 130 mV | met |
| ff, 1.32 V, -20 C | write_trip | write_trip | 581.3 mV | at least 200 mV | met |
| ff, 1.32 V, -20 C | write_trip | trip_bl | 0.58132 | none | printed |
| ff, 1.32 V, -20 C | sa_offset | sa_offset_sigma | 7.678 mV | sigma of 30, at most 15 mV | met |
| ff, 1.32 V, -20 C | sa_offset | sa_resolve_ps | 118.58 to 125.38, sigma 1.86 | none | printed |
| ff, 1.32 V, -20 C | standby | standby_hold_snm | 394.1 mV | at least 130 mV | met |
| ff, 1.32 V, -20 C | standby | standby_avss | 386.2 mV | at most 500 mV | met |
| ff, 1.32 V, -20 C | leakage | leakage_per_bit | 0.0773 nA | at most 1 nA (set at ff_hot) | met |
| ff, 1.32 V, -20 C | leakage | idle_current_na | 19.789 | none | printed |
| ff, 1.32 V, -20 C | powerup | startup | 0 | at most 0 | met |
| sf, 1.32 V, 85 C | snm | read_snm | 231.1 mV | at least 130 mV | met |
| sf, 1.32 V, 85 C | write_trip | write_trip | 551 mV | at least 200 mV | met |
| sf, 1.32 V, 85 C | write_trip | trip_bl | 0.551 | none | printed |
| sf, 1.32 V, 85 C | sa_offset | sa_offset_sigma | 7.6 mV | sigma of 30, at most 15 mV | met |
| sf, 1.32 V, 85 C | sa_offset | sa_resolve_ps | 154.27 to 162.93, sigma 2.54 | none | printed |
| sf, 1.32 V, 85 C | standby | standby_hold_snm | 364.2 mV | at least 130 mV | met |
| sf, 1.32 V, 85 C | standby | standby_avss | 437.7 mV | at most 500 mV | met |
| sf, 1.32 V, 85 C | leakage | leakage_per_bit | 0.2831 nA | at most 1 nA (set at ff_hot) | met |
| sf, 1.32 V, 85 C | leakage | idle_current_na | 72.472 | none | printed |
| sf, 1.32 V, 85 C | powerup | startup | 0 | at most 0 | met |
| fs, 1.08 V, -20 C | snm | read_snm | 208 mV | at least 130 mV | met |
| fs, 1.08 V, -20 C | write_trip | write_trip | 425.7 mV | at least 200 mV | met |
| fs, 1.08 V, -20 C | write_trip | trip_bl | 0.42569 | none | printed |
| fs, 1.08 V, -20 C | sa_offset | sa_offset_sigma | 7.504 mV | sigma of 30, at most 15 mV | met |
| fs, 1.08 V, -20 C | sa_offset | sa_resolve_ps | 208.71 to 224.48, sigma 4.27 | none | printed |
| fs, 1.08 V, -20 C | standby | standby_hold_snm | 302.4 mV | at least 130 mV | met |
| fs, 1.08 V, -20 C | standby | standby_avss | 391.6 mV | at most 500 mV | met |
| fs, 1.08 V, -20 C | leakage | leakage_per_bit | 0.02696 nA | at most 1 nA (set at ff_hot) | met |
| fs, 1.08 V, -20 C | leakage | idle_current_na | 6.9012 | none | printed |
| fs, 1.08 V, -20 C | powerup | startup | 0 | at most 0 | met |

## Rows not met

| Crossing | Bench | Rows | Value | Status | Cause |
|----------|-------|------|-------|--------|-------|
| ss, 1.32 V, -20 C | macro | read_energy | 2.957 pJ | unmet | the specification sets this limit at tt alone |

The pending list holds `model_agreement`, which is not built yet, so no figure is printed.

## Passives

The design contains no kit resistor or capacitor, so there is no case of passive corners crossed with transistor corners.

## Macro after the rebuilt read path

The read control was rebuilt after the runs above (design note "Read path with margin"), and the macro bench was run again at its three crossings on commit 318dd55 (`signoff sim signoff/sram.toml macro` with `--at`, extracted bitcell, tile loads, every other block schematic). Each run chooses its own trim code on the model at 1.08 V and reads and writes at the minimum cycle of `tables/minimum_cycle.txt` plus 10 percent as well as at 6 ns. The other benches were not run again at the crossings.

| Crossing | Chosen code | Readback errors | Cells changed | Split at the chosen code | Clock to q | Energy per read | Energy per write |
|----------|-------------|-----------------|---------------|--------------------------|------------|-----------------|------------------|
| ss, 1.32 V, -20 C | 3 | 0 | 0 | 225.1 mV | 1.312 ns | 2.570 pJ | 2.786 pJ |
| ss, 1.08 V, 85 C  | 4 | 0 | 0 | 192.9 mV | 2.226 ns | 1.716 pJ | 1.831 pJ |
| ff, 1.08 V, 85 C  | 6 | 0 | 0 | 167.6 mV | 1.487 ns | 1.835 pJ | 1.954 pJ |

Every row of the macro bench holds at the three crossings. Read energy at ss, 1.32 V and -20 C is 2.570 pJ, above the 2.5 pJ that the specification sets at tt, 1.2 V and 27 C alone, and it stays listed in `signoff/pending` (2.957 pJ before the rebuild).
