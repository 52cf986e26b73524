# Crossings

We run the short benches at the crossings of the specification's ranges that the three sign-off corners leave out. Each figure is held to the bound of the specification's row on the same figure. The crossings are not part of CI; `make crossings` runs them again and rewrites this file. The tables below were written by that target from the run of 681cbc6. signoff simulated every listed cell from its layout (the analog blocks from their extractions and the kit's cells from the kit's library GDS), and the controller runs as RTL.

| crossing | process, supply, temperature, passives |
|---|---|
| fast_low | ff, 1.08 V, 70 C, res and cap bcs |
| fast_passives_wcs | ff, 1.32 V, 70 C, res and cap wcs |
| slow_passives_bcs | ss, 1.08 V, 0 C, res and cap bcs |
| slow_hot | ss, 1.08 V, 70 C, res and cap wcs |

| bench | crossing | figure | value | limit | status |
|---|---|---|---|---|---|
| droop | fast_low | droop_mv | 0.03417 mV | at most 0.2 mV | met |
| droop | fast_passives_wcs | droop_mv | 0.03229 mV | at most 0.2 mV | met |
| droop | slow_passives_bcs | droop_mv | 0.003351 mV | at most 0.2 mV | met |
| droop | slow_hot | droop_mv | 0.003175 mV | at most 0.2 mV | met |
| function | fast_low | error_mv | 0.614 mV | at most 4 mV | met |
| function | fast_passives_wcs | error_mv | 0.6002 mV | at most 4 mV | met |
| function | slow_passives_bcs | error_mv | 0.3606 mV | at most 4 mV | met |
| function | slow_hot | error_mv | 0.5037 mV | at most 4 mV | met |
| monitor | fast_low | monitor_error_pct | 0.01495 % | at most 20 % | met |
| monitor | fast_passives_wcs | monitor_error_pct | 0.01273 % | at most 20 % | met |
| monitor | slow_passives_bcs | monitor_error_pct | 0.005459 % | at most 20 % | met |
| monitor | slow_hot | monitor_error_pct | 0.02476 % | at most 20 % | met |
| settle | fast_low | settling_us | 2.209 us | at most 6 us | met |
| settle | fast_passives_wcs | settling_us | 2.686 us | at most 6 us | met |
| settle | slow_passives_bcs | settling_us | 2.03 us | at most 6 us | met |
| settle | slow_hot | settling_us | 1.745 us | at most 6 us | met |
| stability | fast_low | pm_peak_deg | 54.21 deg | at least 45 deg | met |
| stability | fast_passives_wcs | pm_peak_deg | 61.25 deg | at least 45 deg | met |
| stability | slow_passives_bcs | pm_peak_deg | 54.48 deg | at least 45 deg | met |
| stability | slow_hot | pm_peak_deg | 55.81 deg | at least 45 deg | met |
| stability | fast_low | pm_quiescent_deg | 80.77 deg | at least 50 deg | met |
| stability | fast_passives_wcs | pm_quiescent_deg | 82.64 deg | at least 50 deg | met |
| stability | slow_passives_bcs | pm_quiescent_deg | 81.19 deg | at least 50 deg | met |
| stability | slow_hot | pm_quiescent_deg | 82.06 deg | at least 50 deg | met |
| stability | fast_low | pm_test_bus_deg | 62.88 deg | at least 45 deg | met |
| stability | fast_passives_wcs | pm_test_bus_deg | 64.81 deg | at least 45 deg | met |
| stability | slow_passives_bcs | pm_test_bus_deg | 63.33 deg | at least 45 deg | met |
| stability | slow_hot | pm_test_bus_deg | 66.06 deg | at least 45 deg | met |

## Reference current

The same benches run with the bench reference's source at 70 and 130 nA in place of 100 nA, with its 100 MOhm and 1 pF kept, at the sign-off corners named below.

| bench | corner | reference | figure | value | limit | status |
|---|---|---|---|---|---|---|
| stability | slow | 70nA | pm_peak_deg | 53.07 deg | at least 45 deg | met |
| stability | slow | 130nA | pm_peak_deg | 70.48 deg | at least 45 deg | met |
| stability | fast | 70nA | pm_peak_deg | 48.96 deg | at least 45 deg | met |
| stability | fast | 130nA | pm_peak_deg | 58.85 deg | at least 45 deg | met |
| stability | slow | 70nA | pm_quiescent_deg | 81.59 deg | at least 50 deg | met |
| stability | slow | 130nA | pm_quiescent_deg | 84.83 deg | at least 50 deg | met |
| stability | fast | 70nA | pm_quiescent_deg | 80.15 deg | at least 50 deg | met |
| stability | fast | 130nA | pm_quiescent_deg | 81.61 deg | at least 50 deg | met |
| stability | slow | 70nA | pm_test_bus_deg | 63.8 deg | at least 45 deg | met |
| stability | slow | 130nA | pm_test_bus_deg | 68.67 deg | at least 45 deg | met |
| stability | fast | 70nA | pm_test_bus_deg | 60.77 deg | at least 45 deg | met |
| stability | fast | 130nA | pm_test_bus_deg | 62.92 deg | at least 45 deg | met |
| settle | slow | 70nA | settling_us | 3.577 us | at most 6 us | met |
| settle | slow | 130nA | settling_us | 2.02 us | at most 6 us | met |
| settle | fast | 70nA | settling_us | 2.954 us | at most 6 us | met |
| settle | fast | 130nA | settling_us | 1.635 us | at most 6 us | met |
| power | typical | 70nA | power_uw | 2.831 uW | at most 4 uW | met |
| power | typical | 130nA | power_uw | 4.205 uW | at most 4 uW | missed |
