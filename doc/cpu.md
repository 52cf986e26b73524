# CPU time

The figures below come from the .ci/run of commit 60bfcef in a clean clone on an 8-core machine, with every row on the extracted core. Each ngspice run is single-threaded, and its time is read as the span from writing its deck (or starting its command) to the last write in its run folder, with up to eight runs in parallel. The model benches run at most two ngspice runs of their own at a time, and the flow runs OpenROAD on two threads. The whole .ci/run took 1309 s of wall time. Of that, pytest took 23 s, the core's sign-off (DRC 9 s, LVS, extraction, the core's stability bench and rule measurement 18 s, its layout fault 5 s) about half a minute, the whole circuit's specification check 1053 s and its three planted faults 201 s.

| bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|
| psrr | 8 | 1662 | 227 |
| sfdr | 3 | 1595 | 534 |
| exthold | 3 | 763 | 263 |
| model | 1 | 522 | 522 |
| modelfit | 3 | 247 | 82 |
| monitor | 13 | 193 | 18 |
| function | 3 | 160 | 58 |
| offset | 30 | 148 | 6 |
| startup | 3 | 106 | 36 |
| aperture | 3 | 90 | 32 |
| flow | 1 | 85 (two threads) | 85 |
| power | 3 | 73 | 25 |
| settle | 3 | 61 | 23 |
| stability | 3 | 28 | 12 |
| droop | 1 | 19 | 19 |
| psrr_sweep | 3 | 5 | 2 |
| noise | 1 | 2 | 2 |
| logic | 1 | under 1 | under 1 |
| total | 83 | 5760 | |

This is about 96 CPU minutes, of which the model bench's 128-sample transistor record is about 7 minutes. The planted faults add about 5 CPU minutes, most of it the boost-capacitor fault, which reruns the modelfit bench at the three corners. The specification check took longer than its sum divided by eight, because signoff started the model bench only 581 s in, as the SFDR runs ended, so the two runs of about 9 minutes each followed one another and set its end (1103 s after the first run started). On a 2-core machine the whole .ci/run would take about 55 minutes, under the 120-minute bound. The crossings (`make crossings`, outside CI) add about 10 CPU minutes and `make plots` about 15.
