# Crossings

We run the short benches at the crossings of the specification's ranges that the three sign-off corners leave out. Each figure is held to the bound of the specification's row on the same figure. The crossings are not part of CI; `make crossings` runs them again and rewrites this file. The tables below were written by that target from the run of d803393 with uncommitted changes. signoff simulated every listed cell from its layout (the analog blocks from their extractions and the kit's cells from the kit's library GDS), and the controller runs as RTL.

| crossing | process, supply, temperature, passives |
|---|---|
| fast_low | ff, 1.08 V, 70 C, res and cap bcs |
| fast_passives_wcs | ff, 1.32 V, 70 C, res and cap wcs |
| slow_passives_bcs | ss, 1.08 V, 0 C, res and cap bcs |
| slow_hot | ss, 1.08 V, 70 C, res and cap wcs |

| bench | crossing | figure | value | limit | status |
|---|---|---|---|---|---|
| droop | fast_low | droop_mv | 0.02122 mV | at most 0.2 mV | met |
| droop | fast_passives_wcs | droop_mv | 0.02156 mV | at most 0.2 mV | met |
| droop | slow_passives_bcs | droop_mv | 0.004194 mV | at most 0.2 mV | met |
| droop | slow_hot | droop_mv | 0.004939 mV | at most 0.2 mV | met |
| function | fast_low | error_mv | 0.6489 mV | at most 4 mV | met |
| function | fast_passives_wcs | error_mv | 0.6569 mV | at most 4 mV | met |
| function | slow_passives_bcs | error_mv | 0.3582 mV | at most 4 mV | met |
| function | slow_hot | error_mv | 0.5165 mV | at most 4 mV | met |
| monitor | fast_low | monitor_error_pct | 0.1447 % | at most 20 % | met |
| monitor | fast_passives_wcs | monitor_error_pct | 0.08012 % | at most 20 % | met |
| monitor | slow_passives_bcs | monitor_error_pct | 0.3225 % | at most 20 % | met |
| monitor | slow_hot | monitor_error_pct | 0.2109 % | at most 20 % | met |
| settle | fast_low | settling_us | 2.228 us | at most 6 us | met |
| settle | fast_passives_wcs | settling_us | 2.703 us | at most 6 us | met |
| settle | slow_passives_bcs | settling_us | 2.025 us | at most 6 us | met |
| settle | slow_hot | settling_us | 1.601 us | at most 6 us | met |
| stability | fast_low | pm_peak_deg | 53.04 deg | at least 45 deg | met |
| stability | fast_passives_wcs | pm_peak_deg | 60.24 deg | at least 45 deg | met |
| stability | slow_passives_bcs | pm_peak_deg | 53.22 deg | at least 45 deg | met |
| stability | slow_hot | pm_peak_deg | 55.09 deg | at least 45 deg | met |
| stability | fast_low | pm_quiescent_deg | 80.67 deg | at least 50 deg | met |
| stability | fast_passives_wcs | pm_quiescent_deg | 82.47 deg | at least 50 deg | met |
| stability | slow_passives_bcs | pm_quiescent_deg | 80.98 deg | at least 50 deg | met |
| stability | slow_hot | pm_quiescent_deg | 81.95 deg | at least 50 deg | met |
| stability | fast_low | pm_test_bus_deg | 62.34 deg | at least 45 deg | met |
| stability | fast_passives_wcs | pm_test_bus_deg | 64.25 deg | at least 45 deg | met |
| stability | slow_passives_bcs | pm_test_bus_deg | 62.57 deg | at least 45 deg | met |
| stability | slow_hot | pm_test_bus_deg | 65.53 deg | at least 45 deg | met |

## Reference current

The benches below run with the bench reference's source at 70 and 130 nA in place of 100 nA, with its 100 MOhm and 1 pF kept, at the sign-off corners named beside each figure.

| bench | corner | reference | figure | value | limit | status |
|---|---|---|---|---|---|---|
| stability | slow | 70nA | pm_peak_deg | 51.73 deg | at least 45 deg | met |
| stability | slow | 130nA | pm_peak_deg | 69.3 deg | at least 45 deg | met |
| stability | fast | 70nA | pm_peak_deg | 47.42 deg | at least 45 deg | met |
| stability | fast | 130nA | pm_peak_deg | 57.94 deg | at least 45 deg | met |
| stability | slow | 70nA | pm_quiescent_deg | 81.35 deg | at least 50 deg | met |
| stability | slow | 130nA | pm_quiescent_deg | 84.59 deg | at least 50 deg | met |
| stability | fast | 70nA | pm_quiescent_deg | 79.99 deg | at least 50 deg | met |
| stability | fast | 130nA | pm_quiescent_deg | 81.47 deg | at least 50 deg | met |
| stability | slow | 70nA | pm_test_bus_deg | 63.01 deg | at least 45 deg | met |
| stability | slow | 130nA | pm_test_bus_deg | 67.93 deg | at least 45 deg | met |
| stability | fast | 70nA | pm_test_bus_deg | 60.21 deg | at least 45 deg | met |
| stability | fast | 130nA | pm_test_bus_deg | 62.28 deg | at least 45 deg | met |
| settle | slow | 70nA | settling_us | 2.149 us | at most 6 us | met |
| settle | slow | 130nA | settling_us | 2.024 us | at most 6 us | met |
| settle | fast | 70nA | settling_us | 2.983 us | at most 6 us | met |
| settle | fast | 130nA | settling_us | 1.656 us | at most 6 us | met |
| power | typical | 70nA | power_uw | 2.639 uW | at most 4 uW | met |
| power | typical | 130nA | power_uw | 4.074 uW | at most 4 uW | missed |
| startup | typical | 70nA | wake_us | 15 us | at most 40 us | met |
| startup | typical | 130nA | wake_us | 15 us | at most 40 us | met |
| startup | slow | 70nA | wake_us | 15 us | at most 40 us | met |
| startup | slow | 130nA | wake_us | 15 us | at most 40 us | met |
| startup | fast | 70nA | wake_us | 15 us | at most 40 us | met |
| startup | fast | 130nA | wake_us | 15 us | at most 40 us | met |
