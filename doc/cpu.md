# CPU time

The figures below come from the .ci/run of commit 823b804 in a clean clone on an 8-core machine, with every row on the extracted core. Each ngspice run is single-threaded, and its time is read as the span from writing its deck to the last write of its logs, with up to eight runs in parallel. The whole .ci/run took 775 s of wall time. Of that, the core's sign-off (DRC 7 s, LVS, extraction, the core's stability bench and rule measurement 16 s, its layout fault 4 s) took about half a minute, the whole circuit's specification check 712 s and its planted fault 19 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| psrr | 8 | 1599 | 215 |
| sfdr | 3 | 1534 | 524 |
| exthold | 3 | 775 | 280 |
| monitor | 13 | 188 | 17 |
| offset | 30 | 160 | 7 |
| function | 3 | 137 | 48 |
| startup | 3 | 92 | 33 |
| settle | 3 | 65 | 23 |
| stability | 3 | 26 | 11 |
| power | 1 | 21 | 21 |
| droop | 1 | 21 | 21 |
| noise | 1 | 2 | 2 |
| total | 72 | 4619 | |

This is about 77 CPU minutes for about 20 ms of simulated transient. The schematic took 5132 s in the run of 803eb72, so the extraction (about 620 fF of wiring capacitance and no resistors) did not make the runs slower, though run times move with the machine's load and the comparison is rough. The SFDR runs at about 0.2 s per simulated microsecond, set by the events of each cycle (hold edge, ADC kick, track start) rather than by the flat hold phases. The exthold bench is the slowest per microsecond (0.8 s), because its 1 MHz CLK runs throughout. On a 2-core machine the same check would take about 40 minutes, and the crossings (`make crossings`, outside CI) add about 10 CPU minutes.
