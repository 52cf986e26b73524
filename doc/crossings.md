# Crossings

We run the short benches at the crossings of the specification's ranges that the three sign-off corners leave out. Each figure is held to the bound of the specification's row on the same figure. The crossings are not part of CI; `make crossings` runs them again and rewrites this file. The table below was written by that target from the run of 5a90c10. signoff's list of the cells simulated from SPICE netlists was "Schematic of sg13g2_inv_1, nonslew_bias, nonslew_testmux, sg13g2_buf_1", and every other cell, the drawn core among them, came from its extracted layout.

| crossing | process, supply, temperature, passives |
|---|---|
| fast_low | ff, 1.08 V, 70 C, res and cap bcs |
| fast_passives_wcs | ff, 1.32 V, 70 C, res and cap wcs |
| slow_passives_bcs | ss, 1.08 V, 0 C, res and cap bcs |
| slow_hot | ss, 1.08 V, 70 C, res and cap wcs |

| bench | crossing | figure | value | limit | status |
|---|---|---|---|---|---|
| droop | fast_low | droop_mv | 0.03379 mV | at most 0.2 mV | met |
| droop | fast_passives_wcs | droop_mv | 0.03195 mV | at most 0.2 mV | met |
| droop | slow_passives_bcs | droop_mv | 0.003347 mV | at most 0.2 mV | met |
| droop | slow_hot | droop_mv | 0.003222 mV | at most 0.2 mV | met |
| function | fast_low | error_mv | 0.6379 mV | at most 4 mV | met |
| function | fast_passives_wcs | error_mv | 0.6276 mV | at most 4 mV | met |
| function | slow_passives_bcs | error_mv | 0.3642 mV | at most 4 mV | met |
| function | slow_hot | error_mv | 0.5073 mV | at most 4 mV | met |
| monitor | fast_low | monitor_error_pct | 0.0196 % | at most 20 % | met |
| monitor | fast_passives_wcs | monitor_error_pct | 0.01196 % | at most 20 % | met |
| monitor | slow_passives_bcs | monitor_error_pct | 0.005764 % | at most 20 % | met |
| monitor | slow_hot | monitor_error_pct | 0.02457 % | at most 20 % | met |
| settle | fast_low | settling_us | 2.01 us | at most 6 us | met |
| settle | fast_passives_wcs | settling_us | 2.469 us | at most 6 us | met |
| settle | slow_passives_bcs | settling_us | 2.147 us | at most 6 us | met |
| settle | slow_hot | settling_us | 2.601 us | at most 6 us | met |
| stability | fast_low | pm_peak_deg | 55.08 deg | at least 45 deg | met |
| stability | fast_passives_wcs | pm_peak_deg | 61.62 deg | at least 45 deg | met |
| stability | slow_passives_bcs | pm_peak_deg | 55.23 deg | at least 45 deg | met |
| stability | slow_hot | pm_peak_deg | 56.46 deg | at least 45 deg | met |
| stability | fast_low | pm_quiescent_deg | 79.93 deg | at least 50 deg | met |
| stability | fast_passives_wcs | pm_quiescent_deg | 81.65 deg | at least 50 deg | met |
| stability | slow_passives_bcs | pm_quiescent_deg | 80.35 deg | at least 50 deg | met |
| stability | slow_hot | pm_quiescent_deg | 81.08 deg | at least 50 deg | met |
| stability | fast_low | pm_test_bus_deg | 62.45 deg | at least 45 deg | met |
| stability | fast_passives_wcs | pm_test_bus_deg | 64.27 deg | at least 45 deg | met |
| stability | slow_passives_bcs | pm_test_bus_deg | 62.78 deg | at least 45 deg | met |
| stability | slow_hot | pm_test_bus_deg | 65.47 deg | at least 45 deg | met |
