# CPU time

The figures below come from the .ci/run of commit d803393 in a clean clone on an 8-core machine, with every analog block extracted. Each ngspice run is single-threaded, and its time is read as the span from writing its deck (or starting its command) to the last write in its run folder, with up to eight runs in parallel. The model benches run at most two ngspice runs of their own at a time, and the flow runs OpenROAD on two threads. The whole .ci/run took 1359 s of wall time. Of that, pytest took 29 s, the core's sign-off about half a minute (DRC 6 s, its stability bench and rule measurement 17 s, its layout fault 6 s), the bias's and the test mux's sign-offs about 13 and 6 s each, the whole circuit's specification check 1101 s and its three planted faults 177 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| psrr | 8 | 1734 | 222 |
| sfdr | 3 | 1651 | 557 |
| exthold | 3 | 760 | 265 |
| bounce | 3 | 649 | 221 |
| model | 1 | 556 | 556 |
| supply_step | 3 | 375 | 130 |
| modelfit | 3 | 271 | 91 |
| monitor | 13 | 168 | 14 |
| offset | 30 | 157 | 6 |
| function | 3 | 152 | 53 |
| startup | 3 | 97 | 33 |
| aperture | 3 | 91 | 31 |
| power | 3 | 80 | 30 |
| flow | 1 | 76 (two threads) | 76 |
| settle | 3 | 67 | 23 |
| stability | 3 | 39 | 16 |
| stability of the core alone | 3 | 39 | 16 |
| droop | 1 | 21 | 21 |
| psrr_sweep | 3 | 8 | 3 |
| noise | 1 | 4 | 4 |
| bias, test mux and the three rule benches | 9 | 6 | 2 |
| logic | 1 | under 1 | under 1 |
| total | 103 | 7003 | |

This is about 117 CPU minutes, against 101 in the .ci/run of 36896ef. The supply_step bench adds 375 s and the bounce bench, now at sixteen phases, takes 205 s more than at eight. The planted faults add about 5 CPU minutes, most of it the boost-capacitor fault, which reruns the modelfit bench at the three corners. On a 2-core machine the whole .ci/run would take about 65 to 70 minutes, under the 120-minute bound. The crossings (`make crossings`, outside CI) add about 20 CPU minutes with the reference-current runs, `make plots` about 20 by the sum of the benches that it runs, and `make attribution` about 20.
