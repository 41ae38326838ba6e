# Crossings of the supply and temperature ranges

The sign-off corners pair each process with one end of the supply range and one end of the temperature range. The runs below take each process to the other pairings that the ranges allow (1.08 to 1.32 V, -20 to 85 C), with every block's shortest bench run once at each crossing and the whole macro at the first three. They are made outside CI by `make crossings`. Every run simulated the extracted sram_cell and the schematics of the other blocks, with the drawn tile's extracted bitline and wordline wire loads. The runs were started on commit 8231264, as committed; the commits after it change only documents.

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
| write | write path | nominal |
| macro | whole macro | nominal |

The `snm_supply` bench is not run at the crossings, because it sweeps the supply itself.
Rows whose limit the specification sets at one corner alone are judged here against the same limit, which is marked with that corner. A figure that no row judges is shown as printed.

## Results

| Crossing | Bench | Row or figure | Value | Limit | Status |
|----------|-------|---------------|-------|-------|--------|
| ss, 1.32 V, -20 C | snm | read_snm | 286.2 mV | at least 130 mV | met |
| ss, 1.32 V, -20 C | write_trip | write_trip | 491.1 mV | at least 200 mV | met |
| ss, 1.32 V, -20 C | write_trip | trip_bl | 0.49108 | none | printed |
| ss, 1.32 V, -20 C | sa_offset | sa_offset_sigma | 9.804 mV | sigma of 30, at most 15 mV | met |
| ss, 1.32 V, -20 C | sa_offset | sa_resolve_ps | 137.33 to 151.63, sigma 3.91 | none | printed |
| ss, 1.32 V, -20 C | standby | standby_hold_snm | 393 mV | at least 130 mV | met |
| ss, 1.32 V, -20 C | standby | standby_avss | 449.2 mV | at most 500 mV | met |
| ss, 1.32 V, -20 C | leakage | leakage_per_bit | 0.006778 nA | at most 1 nA (set at ff_hot) | met |
| ss, 1.32 V, -20 C | leakage | leakage_sf_hot_crossing | 0.006778 nA | at most 1 nA (set at sf_cold) | met |
| ss, 1.32 V, -20 C | leakage | idle_current_na | 1.7353 | none | printed |
| ss, 1.32 V, -20 C | leakage | idle_current_q0_na | 1.6544 | none | printed |
| ss, 1.32 V, -20 C | leakage | idle_current_q1_na | 1.7353 | none | printed |
| ss, 1.32 V, -20 C | powerup | startup | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | write | write_lost | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | write | write_low_node | 0 % | at most 10 % | met |
| ss, 1.32 V, -20 C | write | write_high_margin | 682.5 mV | at least 0 mV | met |
| ss, 1.32 V, -20 C | write | driver_lead_ps | 190.18 | none | printed |
| ss, 1.32 V, -20 C | write | write_cells | 4 | none | printed |
| ss, 1.32 V, -20 C | write | read_errors | 0 | none | printed |
| ss, 1.32 V, -20 C | write | disturbed_cells | 0 | none | printed |
| ss, 1.32 V, -20 C | write | half_selected_low_mv | 317.85 | none | printed |
| ss, 1.32 V, -20 C | write | trip_q_mv | 590.15 | none | printed |
| ss, 1.32 V, -20 C | write | trip_qb_mv | 590.15 | none | printed |
| ss, 1.32 V, -20 C | write | write0_lead_ps | 203.57 | none | printed |
| ss, 1.32 V, -20 C | write | write0_row_up_ns | 0.89799 | none | printed |
| ss, 1.32 V, -20 C | write | write0_flip_ns | 0.99932 | none | printed |
| ss, 1.32 V, -20 C | write | write0_row_down_ns | 1.3041 | none | printed |
| ss, 1.32 V, -20 C | write | write0_low_node_mv | -1.4923 | none | printed |
| ss, 1.32 V, -20 C | write | write0_high_margin_mv | 693.93 | none | printed |
| ss, 1.32 V, -20 C | write | write1_lead_ps | 198.28 | none | printed |
| ss, 1.32 V, -20 C | write | write1_row_up_ns | 0.88791 | none | printed |
| ss, 1.32 V, -20 C | write | write1_flip_ns | 0.98749 | none | printed |
| ss, 1.32 V, -20 C | write | write1_row_down_ns | 1.2942 | none | printed |
| ss, 1.32 V, -20 C | write | write1_low_node_mv | -0.55053 | none | printed |
| ss, 1.32 V, -20 C | write | write1_high_margin_mv | 682.49 | none | printed |
| ss, 1.32 V, -20 C | write | write2_lead_ps | 190.18 | none | printed |
| ss, 1.32 V, -20 C | write | write2_row_up_ns | 0.8856 | none | printed |
| ss, 1.32 V, -20 C | write | write2_flip_ns | 0.9853 | none | printed |
| ss, 1.32 V, -20 C | write | write2_row_down_ns | 1.2931 | none | printed |
| ss, 1.32 V, -20 C | write | write2_low_node_mv | -0.55104 | none | printed |
| ss, 1.32 V, -20 C | write | write2_high_margin_mv | 682.77 | none | printed |
| ss, 1.32 V, -20 C | write | write3_lead_ps | 197.3 | none | printed |
| ss, 1.32 V, -20 C | write | write3_row_up_ns | 0.88638 and 8 more | none | printed |
| ss, 1.32 V, -20 C | macro | readback_typical | 0 | at most 0 (set at tt) | met |
| ss, 1.32 V, -20 C | macro | readback | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | macro | read_disturb | 0 | at most 0 | met |
| ss, 1.32 V, -20 C | macro | bitline_split | 166.5 mV | at least 60 mV | met |
| ss, 1.32 V, -20 C | macro | access_time | 1.344 ns | at most 4 ns | met |
| ss, 1.32 V, -20 C | macro | read_energy | 2.7 pJ | at most 2.5 pJ (set at tt) | unmet |
| ss, 1.32 V, -20 C | macro | model_agreement | 0.5926 % | at most 10 % | met |
| ss, 1.32 V, -20 C | macro | bitline_overshoot_mv | 297.21 | none | printed |
| ss, 1.32 V, -20 C | macro | wordline_fall_ps | 97.012 | none | printed |
| ss, 1.32 V, -20 C | macro | split_chosen_mv | 166.54 | none | printed |
| ss, 1.32 V, -20 C | macro | write_energy_pj | 2.2488 | none | printed |
| ss, 1.32 V, -20 C | macro | fast_period_ns | 3.1669 | none | printed |
| ss, 1.32 V, -20 C | macro | chosen_code | 1 | none | printed |
| ss, 1.32 V, -20 C | macro | model_access_ns | 1.3356 | none | printed |
| ss, 1.32 V, -20 C | macro | model_split_mv | 170.29 | none | printed |
| ss, 1.32 V, -20 C | macro | model_split_error_mv | 3.7509 | none | printed |
| ss, 1.32 V, -20 C | macro | model_cycle_ns | 1.8682 | none | printed |
| ss, 1.32 V, -20 C | macro | model_cycle_error_pct | 35.109 | none | printed |
| ss, 1.32 V, -20 C | macro | steps_per_cycle | 308.6 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code1_mv | 166.54 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code2_mv | 222.5 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code3_mv | 257.95 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code4_mv | 291.84 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code5_mv | 324.12 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code6_mv | 354.43 | none | printed |
| ss, 1.32 V, -20 C | macro | split_code7_mv | 383.99 | none | printed |
| ss, 1.08 V, 85 C | snm | read_snm | 221.9 mV | at least 130 mV | met |
| ss, 1.08 V, 85 C | write_trip | write_trip | 394.2 mV | at least 200 mV | met |
| ss, 1.08 V, 85 C | write_trip | trip_bl | 0.39424 | none | printed |
| ss, 1.08 V, 85 C | sa_offset | sa_offset_sigma | 9.781 mV | sigma of 30, at most 15 mV | met |
| ss, 1.08 V, 85 C | sa_offset | sa_resolve_ps | 234.41 to 261.99, sigma 7.36 | none | printed |
| ss, 1.08 V, 85 C | standby | standby_hold_snm | 298.7 mV | at least 130 mV | met |
| ss, 1.08 V, 85 C | standby | standby_avss | 384.2 mV | at most 500 mV | met |
| ss, 1.08 V, 85 C | leakage | leakage_per_bit | 0.02796 nA | at most 1 nA (set at ff_hot) | met |
| ss, 1.08 V, 85 C | leakage | leakage_sf_hot_crossing | 0.02796 nA | at most 1 nA (set at sf_cold) | met |
| ss, 1.08 V, 85 C | leakage | idle_current_na | 7.1577 | none | printed |
| ss, 1.08 V, 85 C | leakage | idle_current_q0_na | 7.1577 | none | printed |
| ss, 1.08 V, 85 C | leakage | idle_current_q1_na | 6.9287 | none | printed |
| ss, 1.08 V, 85 C | powerup | startup | 1 | at most 0 | unmet |
| ss, 1.08 V, 85 C | write | write_lost | 0 | at most 0 | met |
| ss, 1.08 V, 85 C | write | write_low_node | 0 % | at most 10 % | met |
| ss, 1.08 V, 85 C | write | write_high_margin | 548.9 mV | at least 0 mV | met |
| ss, 1.08 V, 85 C | write | driver_lead_ps | 302.48 | none | printed |
| ss, 1.08 V, 85 C | write | write_cells | 4 | none | printed |
| ss, 1.08 V, 85 C | write | read_errors | 0 | none | printed |
| ss, 1.08 V, 85 C | write | disturbed_cells | 0 | none | printed |
| ss, 1.08 V, 85 C | write | half_selected_low_mv | 251.87 | none | printed |
| ss, 1.08 V, 85 C | write | trip_q_mv | 478.06 | none | printed |
| ss, 1.08 V, 85 C | write | trip_qb_mv | 478.06 | none | printed |
| ss, 1.08 V, 85 C | write | write0_lead_ps | 337.36 | none | printed |
| ss, 1.08 V, 85 C | write | write0_row_up_ns | 1.506 | none | printed |
| ss, 1.08 V, 85 C | write | write0_flip_ns | 1.6755 | none | printed |
| ss, 1.08 V, 85 C | write | write0_row_down_ns | 2.1825 | none | printed |
| ss, 1.08 V, 85 C | write | write0_low_node_mv | -1.5148 | none | printed |
| ss, 1.08 V, 85 C | write | write0_high_margin_mv | 559.22 | none | printed |
| ss, 1.08 V, 85 C | write | write1_lead_ps | 322.46 | none | printed |
| ss, 1.08 V, 85 C | write | write1_row_up_ns | 1.4903 | none | printed |
| ss, 1.08 V, 85 C | write | write1_flip_ns | 1.6568 | none | printed |
| ss, 1.08 V, 85 C | write | write1_row_down_ns | 2.1667 | none | printed |
| ss, 1.08 V, 85 C | write | write1_low_node_mv | -0.64854 | none | printed |
| ss, 1.08 V, 85 C | write | write1_high_margin_mv | 548.86 | none | printed |
| ss, 1.08 V, 85 C | write | write2_lead_ps | 302.48 | none | printed |
| ss, 1.08 V, 85 C | write | write2_row_up_ns | 1.4796 | none | printed |
| ss, 1.08 V, 85 C | write | write2_flip_ns | 1.6466 | none | printed |
| ss, 1.08 V, 85 C | write | write2_row_down_ns | 2.1605 | none | printed |
| ss, 1.08 V, 85 C | write | write2_low_node_mv | -0.66158 | none | printed |
| ss, 1.08 V, 85 C | write | write2_high_margin_mv | 549.77 | none | printed |
| ss, 1.08 V, 85 C | write | write3_lead_ps | 319.36 | none | printed |
| ss, 1.08 V, 85 C | write | write3_row_up_ns | 1.4796 and 8 more | none | printed |
| ss, 1.08 V, 85 C | macro | readback_typical | 0 | at most 0 (set at tt) | met |
| ss, 1.08 V, 85 C | macro | readback | 0 | at most 0 | met |
| ss, 1.08 V, 85 C | macro | read_disturb | 0 | at most 0 | met |
| ss, 1.08 V, 85 C | macro | bitline_split | 123.9 mV | at least 60 mV | met |
| ss, 1.08 V, 85 C | macro | access_time | 2.273 ns | at most 4 ns | met |
| ss, 1.08 V, 85 C | macro | read_energy | 1.788 pJ | at most 2.5 pJ (set at tt) | met |
| ss, 1.08 V, 85 C | macro | model_agreement | 0.3482 % | at most 10 % | met |
| ss, 1.08 V, 85 C | macro | bitline_overshoot_mv | 223.86 | none | printed |
| ss, 1.08 V, 85 C | macro | wordline_fall_ps | 155.95 | none | printed |
| ss, 1.08 V, 85 C | macro | split_chosen_mv | 123.92 | none | printed |
| ss, 1.08 V, 85 C | macro | write_energy_pj | 1.4847 | none | printed |
| ss, 1.08 V, 85 C | macro | fast_period_ns | 3.1669 | none | printed |
| ss, 1.08 V, 85 C | macro | chosen_code | 1 | none | printed |
| ss, 1.08 V, 85 C | macro | model_access_ns | 2.265 | none | printed |
| ss, 1.08 V, 85 C | macro | model_split_mv | 115.71 | none | printed |
| ss, 1.08 V, 85 C | macro | model_split_error_mv | 8.2037 | none | printed |
| ss, 1.08 V, 85 C | macro | model_cycle_ns | 3.0614 | none | printed |
| ss, 1.08 V, 85 C | macro | model_cycle_error_pct | 6.3374 | none | printed |
| ss, 1.08 V, 85 C | macro | steps_per_cycle | 247.88 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code1_mv | 123.92 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code2_mv | 161.7 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code3_mv | 190.13 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code4_mv | 217.37 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code5_mv | 242.72 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code6_mv | 266.67 | none | printed |
| ss, 1.08 V, 85 C | macro | split_code7_mv | 292.22 | none | printed |
| ff, 1.08 V, 85 C | snm | read_snm | 155.2 mV | at least 130 mV | met |
| ff, 1.08 V, 85 C | write_trip | write_trip | 484.2 mV | at least 200 mV | met |
| ff, 1.08 V, 85 C | write_trip | trip_bl | 0.48424 | none | printed |
| ff, 1.08 V, 85 C | sa_offset | sa_offset_sigma | 9.611 mV | sigma of 30, at most 15 mV | met |
| ff, 1.08 V, 85 C | sa_offset | sa_resolve_ps | 155.24 to 167.47, sigma 3.71 | none | printed |
| ff, 1.08 V, 85 C | standby | standby_hold_snm | 262 mV | at least 130 mV | met |
| ff, 1.08 V, 85 C | standby | standby_avss | 428.3 mV | at most 500 mV | met |
| ff, 1.08 V, 85 C | leakage | leakage_per_bit | 0.8355 nA | at most 1 nA (set at ff_hot) | met |
| ff, 1.08 V, 85 C | leakage | leakage_sf_hot_crossing | 0.8355 nA | at most 1 nA (set at sf_cold) | met |
| ff, 1.08 V, 85 C | leakage | idle_current_na | 213.9 | none | printed |
| ff, 1.08 V, 85 C | leakage | idle_current_q0_na | 213.9 | none | printed |
| ff, 1.08 V, 85 C | leakage | idle_current_q1_na | 212.37 | none | printed |
| ff, 1.08 V, 85 C | powerup | startup | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | write | write_lost | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | write | write_low_node | 0.02653 % | at most 10 % | met |
| ff, 1.08 V, 85 C | write | write_high_margin | 588.1 mV | at least 0 mV | met |
| ff, 1.08 V, 85 C | write | driver_lead_ps | 212.55 | none | printed |
| ff, 1.08 V, 85 C | write | write_cells | 4 | none | printed |
| ff, 1.08 V, 85 C | write | read_errors | 0 | none | printed |
| ff, 1.08 V, 85 C | write | disturbed_cells | 0 | none | printed |
| ff, 1.08 V, 85 C | write | half_selected_low_mv | 300.73 | none | printed |
| ff, 1.08 V, 85 C | write | trip_q_mv | 427.97 | none | printed |
| ff, 1.08 V, 85 C | write | trip_qb_mv | 427.97 | none | printed |
| ff, 1.08 V, 85 C | write | write0_lead_ps | 233.18 | none | printed |
| ff, 1.08 V, 85 C | write | write0_row_up_ns | 1.0373 | none | printed |
| ff, 1.08 V, 85 C | write | write0_flip_ns | 1.1406 | none | printed |
| ff, 1.08 V, 85 C | write | write0_row_down_ns | 1.4849 | none | printed |
| ff, 1.08 V, 85 C | write | write0_low_node_mv | -0.66206 | none | printed |
| ff, 1.08 V, 85 C | write | write0_high_margin_mv | 598.82 | none | printed |
| ff, 1.08 V, 85 C | write | write1_lead_ps | 225.47 | none | printed |
| ff, 1.08 V, 85 C | write | write1_row_up_ns | 1.0305 | none | printed |
| ff, 1.08 V, 85 C | write | write1_flip_ns | 1.1321 | none | printed |
| ff, 1.08 V, 85 C | write | write1_row_down_ns | 1.4782 | none | printed |
| ff, 1.08 V, 85 C | write | write1_low_node_mv | 0.28651 | none | printed |
| ff, 1.08 V, 85 C | write | write1_high_margin_mv | 588.07 | none | printed |
| ff, 1.08 V, 85 C | write | write2_lead_ps | 212.55 | none | printed |
| ff, 1.08 V, 85 C | write | write2_row_up_ns | 1.0281 | none | printed |
| ff, 1.08 V, 85 C | write | write2_flip_ns | 1.1299 | none | printed |
| ff, 1.08 V, 85 C | write | write2_row_down_ns | 1.4769 | none | printed |
| ff, 1.08 V, 85 C | write | write2_low_node_mv | 0.27078 | none | printed |
| ff, 1.08 V, 85 C | write | write2_high_margin_mv | 588.41 | none | printed |
| ff, 1.08 V, 85 C | write | write3_lead_ps | 224.67 | none | printed |
| ff, 1.08 V, 85 C | write | write3_row_up_ns | 1.0281 and 8 more | none | printed |
| ff, 1.08 V, 85 C | macro | readback_typical | 0 | at most 0 (set at tt) | met |
| ff, 1.08 V, 85 C | macro | readback | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | macro | read_disturb | 0 | at most 0 | met |
| ff, 1.08 V, 85 C | macro | bitline_split | 136.7 mV | at least 60 mV | met |
| ff, 1.08 V, 85 C | macro | access_time | 1.516 ns | at most 4 ns | met |
| ff, 1.08 V, 85 C | macro | read_energy | 1.924 pJ | at most 2.5 pJ (set at tt) | met |
| ff, 1.08 V, 85 C | macro | model_agreement | 0.1908 % | at most 10 % | met |
| ff, 1.08 V, 85 C | macro | bitline_overshoot_mv | 191.97 | none | printed |
| ff, 1.08 V, 85 C | macro | wordline_fall_ps | 87.987 | none | printed |
| ff, 1.08 V, 85 C | macro | split_chosen_mv | 136.72 | none | printed |
| ff, 1.08 V, 85 C | macro | write_energy_pj | 1.5831 | none | printed |
| ff, 1.08 V, 85 C | macro | fast_period_ns | 3.1669 | none | printed |
| ff, 1.08 V, 85 C | macro | chosen_code | 4 | none | printed |
| ff, 1.08 V, 85 C | macro | model_access_ns | 1.5136 | none | printed |
| ff, 1.08 V, 85 C | macro | model_split_mv | 121.93 | none | printed |
| ff, 1.08 V, 85 C | macro | model_split_error_mv | 14.787 | none | printed |
| ff, 1.08 V, 85 C | macro | model_cycle_ns | 2.0445 | none | printed |
| ff, 1.08 V, 85 C | macro | model_cycle_error_pct | 38.702 | none | printed |
| ff, 1.08 V, 85 C | macro | steps_per_cycle | 280.06 | none | printed |
| ff, 1.08 V, 85 C | macro | split_code1_mv | 59.691 | none | printed |
| ff, 1.08 V, 85 C | macro | split_code4_mv | 136.72 | none | printed |
| ff, 1.08 V, 85 C | macro | split_code5_mv | 171.14 | none | printed |
| ff, 1.08 V, 85 C | macro | split_code6_mv | 199.44 | none | printed |
| ff, 1.08 V, 85 C | macro | split_code7_mv | 227.99 | none | printed |
| ff, 1.08 V, 85 C | macro | faster_readback_errors | 0 | none | printed |
| ff, 1.08 V, 85 C | macro | faster_split_mv | 59.691 | none | printed |
| ff, 1.32 V, -20 C | snm | read_snm | 214.7 mV | at least 130 mV | met |
| ff, 1.32 V, -20 C | write_trip | write_trip | 581.3 mV | at least 200 mV | met |
| ff, 1.32 V, -20 C | write_trip | trip_bl | 0.58132 | none | printed |
| ff, 1.32 V, -20 C | sa_offset | sa_offset_sigma | 9.783 mV | sigma of 30, at most 15 mV | met |
| ff, 1.32 V, -20 C | sa_offset | sa_resolve_ps | 100.53 to 108.12, sigma 2.26 | none | printed |
| ff, 1.32 V, -20 C | standby | standby_hold_snm | 394.1 mV | at least 130 mV | met |
| ff, 1.32 V, -20 C | standby | standby_avss | 386.2 mV | at most 500 mV | met |
| ff, 1.32 V, -20 C | leakage | leakage_per_bit | 0.08845 nA | at most 1 nA (set at ff_hot) | met |
| ff, 1.32 V, -20 C | leakage | leakage_sf_hot_crossing | 0.08845 nA | at most 1 nA (set at sf_cold) | met |
| ff, 1.32 V, -20 C | leakage | idle_current_na | 22.643 | none | printed |
| ff, 1.32 V, -20 C | leakage | idle_current_q0_na | 21.936 | none | printed |
| ff, 1.32 V, -20 C | leakage | idle_current_q1_na | 22.643 | none | printed |
| ff, 1.32 V, -20 C | powerup | startup | 0 | at most 0 | met |
| ff, 1.32 V, -20 C | write | write_lost | 0 | at most 0 | met |
| ff, 1.32 V, -20 C | write | write_low_node | 0.03614 % | at most 10 % | met |
| ff, 1.32 V, -20 C | write | write_high_margin | 718.4 mV | at least 0 mV | met |
| ff, 1.32 V, -20 C | write | driver_lead_ps | 144.56 | none | printed |
| ff, 1.32 V, -20 C | write | write_cells | 4 | none | printed |
| ff, 1.32 V, -20 C | write | read_errors | 0 | none | printed |
| ff, 1.32 V, -20 C | write | disturbed_cells | 0 | none | printed |
| ff, 1.32 V, -20 C | write | half_selected_low_mv | 373.57 | none | printed |
| ff, 1.32 V, -20 C | write | trip_q_mv | 538.12 | none | printed |
| ff, 1.32 V, -20 C | write | trip_qb_mv | 538.12 | none | printed |
| ff, 1.32 V, -20 C | write | write0_lead_ps | 154.53 | none | printed |
| ff, 1.32 V, -20 C | write | write0_row_up_ns | 0.68154 | none | printed |
| ff, 1.32 V, -20 C | write | write0_flip_ns | 0.74955 | none | printed |
| ff, 1.32 V, -20 C | write | write0_row_down_ns | 0.9763 | none | printed |
| ff, 1.32 V, -20 C | write | write0_low_node_mv | -0.66115 | none | printed |
| ff, 1.32 V, -20 C | write | write0_high_margin_mv | 730.81 | none | printed |
| ff, 1.32 V, -20 C | write | write1_lead_ps | 151.56 | none | printed |
| ff, 1.32 V, -20 C | write | write1_row_up_ns | 0.6754 | none | printed |
| ff, 1.32 V, -20 C | write | write1_flip_ns | 0.74213 | none | printed |
| ff, 1.32 V, -20 C | write | write1_row_down_ns | 0.97033 | none | printed |
| ff, 1.32 V, -20 C | write | write1_low_node_mv | 0.45542 | none | printed |
| ff, 1.32 V, -20 C | write | write1_high_margin_mv | 718.44 | none | printed |
| ff, 1.32 V, -20 C | write | write2_lead_ps | 144.56 | none | printed |
| ff, 1.32 V, -20 C | write | write2_row_up_ns | 0.67491 | none | printed |
| ff, 1.32 V, -20 C | write | write2_flip_ns | 0.74185 | none | printed |
| ff, 1.32 V, -20 C | write | write2_row_down_ns | 0.97026 | none | printed |
| ff, 1.32 V, -20 C | write | write2_low_node_mv | 0.47698 | none | printed |
| ff, 1.32 V, -20 C | write | write2_high_margin_mv | 718.56 | none | printed |
| ff, 1.32 V, -20 C | write | write3_lead_ps | 151.34 | none | printed |
| ff, 1.32 V, -20 C | write | write3_row_up_ns | 0.67462 and 8 more | none | printed |
| sf, 1.32 V, 85 C | snm | read_snm | 231.1 mV | at least 130 mV | met |
| sf, 1.32 V, 85 C | write_trip | write_trip | 551 mV | at least 200 mV | met |
| sf, 1.32 V, 85 C | write_trip | trip_bl | 0.551 | none | printed |
| sf, 1.32 V, 85 C | sa_offset | sa_offset_sigma | 9.635 mV | sigma of 30, at most 15 mV | met |
| sf, 1.32 V, 85 C | sa_offset | sa_resolve_ps | 131.4 to 141.44, sigma 2.99 | none | printed |
| sf, 1.32 V, 85 C | standby | standby_hold_snm | 364.2 mV | at least 130 mV | met |
| sf, 1.32 V, 85 C | standby | standby_avss | 437.7 mV | at most 500 mV | met |
| sf, 1.32 V, 85 C | leakage | leakage_per_bit | 0.2709 nA | at most 1 nA (set at ff_hot) | met |
| sf, 1.32 V, 85 C | leakage | leakage_sf_hot_crossing | 0.2709 nA | at most 1 nA (set at sf_cold) | met |
| sf, 1.32 V, 85 C | leakage | idle_current_na | 69.344 | none | printed |
| sf, 1.32 V, 85 C | leakage | idle_current_q0_na | 69.344 | none | printed |
| sf, 1.32 V, 85 C | leakage | idle_current_q1_na | 67.871 | none | printed |
| sf, 1.32 V, 85 C | powerup | startup | 0 | at most 0 | met |
| sf, 1.32 V, 85 C | write | write_lost | 0 | at most 0 | met |
| sf, 1.32 V, 85 C | write | write_low_node | 0.02569 % | at most 10 % | met |
| sf, 1.32 V, 85 C | write | write_high_margin | 697.9 mV | at least 0 mV | met |
| sf, 1.32 V, 85 C | write | driver_lead_ps | 164.55 | none | printed |
| sf, 1.32 V, 85 C | write | write_cells | 4 | none | printed |
| sf, 1.32 V, 85 C | write | read_errors | 0 | none | printed |
| sf, 1.32 V, 85 C | write | disturbed_cells | 0 | none | printed |
| sf, 1.32 V, 85 C | write | half_selected_low_mv | 368.59 | none | printed |
| sf, 1.32 V, 85 C | write | trip_q_mv | 549.16 | none | printed |
| sf, 1.32 V, 85 C | write | trip_qb_mv | 549.16 | none | printed |
| sf, 1.32 V, 85 C | write | write0_lead_ps | 179.45 | none | printed |
| sf, 1.32 V, 85 C | write | write0_row_up_ns | 0.83819 | none | printed |
| sf, 1.32 V, 85 C | write | write0_flip_ns | 0.93552 | none | printed |
| sf, 1.32 V, 85 C | write | write0_row_down_ns | 1.2316 | none | printed |
| sf, 1.32 V, 85 C | write | write0_low_node_mv | -0.72732 | none | printed |
| sf, 1.32 V, 85 C | write | write0_high_margin_mv | 710.54 | none | printed |
| sf, 1.32 V, 85 C | write | write1_lead_ps | 173.82 | none | printed |
| sf, 1.32 V, 85 C | write | write1_row_up_ns | 0.8318 | none | printed |
| sf, 1.32 V, 85 C | write | write1_flip_ns | 0.9275 | none | printed |
| sf, 1.32 V, 85 C | write | write1_row_down_ns | 1.2255 | none | printed |
| sf, 1.32 V, 85 C | write | write1_low_node_mv | 0.3308 | none | printed |
| sf, 1.32 V, 85 C | write | write1_high_margin_mv | 697.9 | none | printed |
| sf, 1.32 V, 85 C | write | write2_lead_ps | 164.55 | none | printed |
| sf, 1.32 V, 85 C | write | write2_row_up_ns | 0.83056 | none | printed |
| sf, 1.32 V, 85 C | write | write2_flip_ns | 0.92655 | none | printed |
| sf, 1.32 V, 85 C | write | write2_row_down_ns | 1.2252 | none | printed |
| sf, 1.32 V, 85 C | write | write2_low_node_mv | 0.33917 | none | printed |
| sf, 1.32 V, 85 C | write | write2_high_margin_mv | 698.24 | none | printed |
| sf, 1.32 V, 85 C | write | write3_lead_ps | 173.38 | none | printed |
| sf, 1.32 V, 85 C | write | write3_row_up_ns | 0.83034 and 8 more | none | printed |
| fs, 1.08 V, -20 C | snm | read_snm | 208 mV | at least 130 mV | met |
| fs, 1.08 V, -20 C | write_trip | write_trip | 425.7 mV | at least 200 mV | met |
| fs, 1.08 V, -20 C | write_trip | trip_bl | 0.42569 | none | printed |
| fs, 1.08 V, -20 C | sa_offset | sa_offset_sigma | 9.878 mV | sigma of 30, at most 15 mV | met |
| fs, 1.08 V, -20 C | sa_offset | sa_resolve_ps | 178.9 to 200.79, sigma 5.62 | none | printed |
| fs, 1.08 V, -20 C | standby | standby_hold_snm | 302.4 mV | at least 130 mV | met |
| fs, 1.08 V, -20 C | standby | standby_avss | 391.6 mV | at most 500 mV | met |
| fs, 1.08 V, -20 C | leakage | leakage_per_bit | 0.01075 nA | at most 1 nA (set at ff_hot) | met |
| fs, 1.08 V, -20 C | leakage | leakage_sf_hot_crossing | 0.01075 nA | at most 1 nA (set at sf_cold) | met |
| fs, 1.08 V, -20 C | leakage | idle_current_na | 2.7517 | none | printed |
| fs, 1.08 V, -20 C | leakage | idle_current_q0_na | 2.6833 | none | printed |
| fs, 1.08 V, -20 C | leakage | idle_current_q1_na | 2.7517 | none | printed |
| fs, 1.08 V, -20 C | powerup | startup | 1 | at most 0 | unmet |
| fs, 1.08 V, -20 C | write | write_lost | 0 | at most 0 | met |
| fs, 1.08 V, -20 C | write | write_low_node | 0 % | at most 10 % | met |
| fs, 1.08 V, -20 C | write | write_high_margin | 577.4 mV | at least 0 mV | met |
| fs, 1.08 V, -20 C | write | driver_lead_ps | 273.23 | none | printed |
| fs, 1.08 V, -20 C | write | write_cells | 4 | none | printed |
| fs, 1.08 V, -20 C | write | read_errors | 0 | none | printed |
| fs, 1.08 V, -20 C | write | disturbed_cells | 0 | none | printed |
| fs, 1.08 V, -20 C | write | half_selected_low_mv | 250.1 | none | printed |
| fs, 1.08 V, -20 C | write | trip_q_mv | 461.84 | none | printed |
| fs, 1.08 V, -20 C | write | trip_qb_mv | 461.84 | none | printed |
| fs, 1.08 V, -20 C | write | write0_lead_ps | 296.23 | none | printed |
| fs, 1.08 V, -20 C | write | write0_row_up_ns | 1.2338 | none | printed |
| fs, 1.08 V, -20 C | write | write0_flip_ns | 1.3522 | none | printed |
| fs, 1.08 V, -20 C | write | write0_row_down_ns | 1.7427 | none | printed |
| fs, 1.08 V, -20 C | write | write0_low_node_mv | -1.5452 | none | printed |
| fs, 1.08 V, -20 C | write | write0_high_margin_mv | 587.09 | none | printed |
| fs, 1.08 V, -20 C | write | write1_lead_ps | 285.36 | none | printed |
| fs, 1.08 V, -20 C | write | write1_row_up_ns | 1.2183 | none | printed |
| fs, 1.08 V, -20 C | write | write1_flip_ns | 1.3346 | none | printed |
| fs, 1.08 V, -20 C | write | write1_row_down_ns | 1.7271 | none | printed |
| fs, 1.08 V, -20 C | write | write1_low_node_mv | -0.75944 | none | printed |
| fs, 1.08 V, -20 C | write | write1_high_margin_mv | 577.37 | none | printed |
| fs, 1.08 V, -20 C | write | write2_lead_ps | 273.23 | none | printed |
| fs, 1.08 V, -20 C | write | write2_row_up_ns | 1.2137 | none | printed |
| fs, 1.08 V, -20 C | write | write2_flip_ns | 1.3302 | none | printed |
| fs, 1.08 V, -20 C | write | write2_row_down_ns | 1.7243 | none | printed |
| fs, 1.08 V, -20 C | write | write2_low_node_mv | -0.74362 | none | printed |
| fs, 1.08 V, -20 C | write | write2_high_margin_mv | 577.67 | none | printed |
| fs, 1.08 V, -20 C | write | write3_lead_ps | 283.76 | none | printed |
| fs, 1.08 V, -20 C | write | write3_row_up_ns | 1.2151 and 8 more | none | printed |

## Rows not met

| Crossing | Bench | Rows | Value | Status | Cause |
|----------|-------|------|-------|--------|-------|
| ss, 1.32 V, -20 C | macro | read_energy | 2.7 pJ | unmet | the specification sets this limit at tt alone |
| ss, 1.08 V, 85 C | powerup | startup | 1 | unmet | limit not met |
| fs, 1.08 V, -20 C | powerup | startup | 1 | unmet | limit not met |

## Passives

The design contains no kit resistor or capacitor, so there is no case of passive corners crossed with transistor corners.
