# CPU time

The figures below come from the .ci/run of commit 5705c0d in a clean clone on an 8-core machine, with every analog block and the macro extracted. Each ngspice run is single-threaded, and its time is read as the span from writing its deck (or starting its command) to the last write in its run folder, with up to eight runs in parallel. The model benches run at most two ngspice runs of their own at a time, and the flow runs OpenROAD on two threads. The whole .ci/run took 1856 s of wall time. Of that, the tools' check and the build took about 100 s (the controller's flow in `make gds` about 80 s of it), pytest 37 s, the core's, the bias's and the test mux's sign-offs about 25, 15 and 6 s, the macro's sign-off (signoff/ip.toml) 295 s, of which its function bench at the three corners took 284 s and its planted fault 11 s, the whole circuit's specification check 1170 s and its three planted faults 202 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| psrr | 8 | 1831 | 244 |
| sfdr | 3 | 1730 | 590 |
| exthold | 3 | 848 | 291 |
| function on the extracted macro (ip.toml) | 3 | 808 | 279 |
| bounce | 3 | 718 | 243 |
| model | 1 | 602 | 602 |
| supply_step | 3 | 383 | 130 |
| modelfit | 3 | 274 | 97 |
| monitor | 13 | 174 | 14 |
| offset | 30 | 166 | 7 |
| function | 3 | 150 | 50 |
| flow | 1 | 131 (two threads) | 131 |
| startup | 3 | 101 | 34 |
| aperture | 3 | 93 | 33 |
| power | 3 | 88 | 33 |
| settle | 3 | 64 | 22 |
| stability | 3 | 38 | 15 |
| stability of the core alone | 3 | 38 | 15 |
| rule measurements of the core, bias, test mux and macro, with the kit's antenna runset | 4 | 28 | 18 |
| droop | 1 | 21 | 21 |
| psrr_sweep | 3 | 7 | 3 |
| noise | 1 | 4 | 4 |
| bias and test mux | 6 | 4 | 1 |
| logic | 1 | under 1 | under 1 |
| total | 108 | 8304 | |

This is about 138 CPU minutes, against 117 in the .ci/run of d803393. The macro adds about 13 CPU minutes for its function bench on the extracted macro with the controller at transistor level, which runs about five times longer than the same bench on the separately extracted blocks with the controller in d_cosim, and about 1.5 minutes for the flow that `make gds` now runs. The other benches took between 4% less and 12% more time than in the run of d803393, with the same decks. The planted faults add about 5 CPU minutes, most of it the boost-capacitor fault, which reruns the modelfit bench at the three corners. On a 2-core machine the whole .ci/run would take about 80 minutes, under the 120-minute bound. Outside CI, the crossings (`make crossings`) add about 20 CPU minutes with the reference-current runs, `make plots` about 20 by the sum of the benches that it runs, `make attribution` about 20, and `make clocked` about 21 minutes for each corner that runs to its end (hand runs of cff544c, 21 and 22 minutes at typical and fast).
