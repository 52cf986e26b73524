# CPU time

The figures below come from the .ci/run of commit 36896ef in a clean clone on an 8-core machine, with every analog block extracted. Each ngspice run is single-threaded, and its time is read as the span from writing its deck (or starting its command) to the last write in its run folder, with up to eight runs in parallel. The model benches run at most two ngspice runs of their own at a time, and the flow runs OpenROAD on two threads. The whole .ci/run took 1252 s of wall time. Of that, pytest took 22 s, the core's sign-off about half a minute (DRC 6 s, its stability bench and rule measurement 22 s, its layout fault 4 s), the bias's and the test mux's sign-offs about 11 and 6 s each, the whole circuit's specification check 1010 s and its three planted faults 167 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| psrr | 8 | 1505 | 189 |
| sfdr | 3 | 1459 | 488 |
| exthold | 3 | 821 | 283 |
| model | 1 | 515 | 515 |
| bounce | 3 | 444 | 150 |
| modelfit | 3 | 254 | 86 |
| monitor | 13 | 181 | 16 |
| offset | 30 | 169 | 9 |
| function | 3 | 142 | 49 |
| aperture | 3 | 96 | 34 |
| startup | 3 | 89 | 30 |
| flow | 1 | 81 (two threads) | 81 |
| power | 3 | 79 | 29 |
| settle | 3 | 62 | 23 |
| stability | 3 | 53 | 21 |
| stability of the core alone | 3 | 51 | 20 |
| droop | 1 | 22 | 22 |
| psrr_sweep | 3 | 8 | 3 |
| noise | 1 | 5 | 5 |
| bias, test mux and the three rule benches | 9 | 4 | 1 |
| logic | 1 | under 1 | under 1 |
| total | 103 | 6039 | |

This is about 101 CPU minutes. The new bounce bench adds 444 s. Without it the benches sum to 5595 s, against 5760 s for the same benches in the .ci/run of 60bfcef, when the bias and the test mux were simulated from their schematics, so their extractions did not slow the benches measurably. The planted faults add about 5 CPU minutes, most of it the boost-capacitor fault, which reruns the modelfit bench at the three corners. On a 2-core machine the whole .ci/run would take about 55 to 60 minutes, under the 120-minute bound. The crossings (`make crossings`, outside CI) add about 16 CPU minutes with the reference-current runs, and `make plots` about 15.
