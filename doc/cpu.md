# CPU time

The figures below come from the .ci/run of commit 803eb72 in a clean clone on an 8-core machine. Each ngspice run is single-threaded, and its time is read as the span from writing its deck to the last write of its log, with up to eight runs in parallel. The whole .ci/run took 815 s of wall time, of which the specification check took 780 s and the planted fault 18 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| psrr | 8 | 1821 | 256 |
| sfdr | 3 | 1671 | 576 |
| exthold | 3 | 834 | 291 |
| monitor | 13 | 191 | 20 |
| offset | 30 | 177 | 9 |
| function | 3 | 159 | 61 |
| startup | 3 | 106 | 39 |
| settle | 3 | 95 | 33 |
| stability | 3 | 28 | 11 |
| power | 1 | 26 | 26 |
| droop | 1 | 23 | 23 |
| noise | 1 | 2 | 2 |
| total | 72 | 5132 | |

This is about 86 CPU minutes for about 20 ms of simulated transient, or 4 CPU minutes per simulated millisecond, twice the plan's estimate of 2. The SFDR runs at about 0.22 s per simulated microsecond, set by the events of each cycle (hold edge, ADC kick, track start) rather than by the flat hold phases. The exthold bench is the slowest per microsecond (0.8 s), because its 1 MHz CLK runs throughout. On a 2-core machine the same check would take about 45 minutes.
