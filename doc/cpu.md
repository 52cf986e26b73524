# CPU time

The figures below come from the .ci/run of commit 56fd736 in a clean clone on an 8-core machine. Each ngspice run is single-threaded, and its time is read as the span from writing its deck to the last write of its log, with up to eight runs in parallel. The whole .ci/run took 790 s of wall time, of which the specification check took 752 s and the planted fault 22 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| sfdr | 3 | 1651 | 569 |
| psrr | 8 | 1677 | 234 |
| exthold | 3 | 837 | 294 |
| monitor | 13 | 181 | 16 |
| offset | 30 | 173 | 9 |
| function | 3 | 149 | 50 |
| startup | 3 | 107 | 40 |
| settle | 3 | 79 | 29 |
| stability | 3 | 28 | 13 |
| droop | 1 | 27 | 27 |
| power | 1 | 25 | 25 |
| noise | 1 | 2 | 2 |
| total | 72 | 4936 | |

This is about 82 CPU minutes for about 20 ms of simulated transient, or 4 CPU minutes per simulated millisecond, twice the plan's estimate of 2. The SFDR runs at about 0.22 s per simulated microsecond, set by the events of each cycle (hold edge, ADC kick, track start) rather than by the flat hold phases. The exthold bench is the slowest per microsecond (0.8 s), because its 1 MHz CLK runs throughout. On a 2-core machine the same check would take about 45 minutes.
