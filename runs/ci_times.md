# CI time on two cores

Each row is `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, on the commit named.

| Run | Commit | Two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, clean clone) |
|---|---|---|
| abr_inv_1 drawn and signed off, without Liberty | "Row template, abr_inv_1 and sign-off in CI" | 1 min 4 s |
| abr_inv_1 with the characteriser | "Characteriser and Liberty for abr_inv_1 at tt and ss" | 2 min 29 s |
| all four Release 1 cells and the driver block | "abr_fa_cmc_1, the mirror adder with inverted outputs" | 17 min 45 s |
| the mirror adder on stage rows, with the pin rule (134 tests passed, 1 listed miss) | "Views of the stage-row mirror adder: LEF, Liberty, specify, carry bench and block picture" | 17 min 10 s |
| Release 1 whole: the four cells, the driver block, the three rings with their benches and faults, the fits and the sweep's tests (328 tests passed, 2 listed misses) | "README: KLU timings of the simulation layer and the sweep" | 38 min 11 s |
| Release 1 with the CMC sweep's three-point check and the energy check (357 tests passed, 2 listed misses) | "EEC cases: points along a curve through python's pow in place of numpy.geomspace; README gives the recovery error of the regenerated cases" | 24 min 6 s |
| Release 1 with the sweep's repairs: cache digest, reference of the corner, static power, the step test and the argument checks (391 tests passed, 2 listed misses) | "CMC sweep at tt made again with the reference digest and the static power column; FO4 reference at ss; README: cache digest, static power, input pins' share of the energy check, characterisation point count" | 45 min 25 s, while the other six cores ran the sweep of the next floorplan |
| Release 1 with the chain floorplan of the mirror adder, its pins on two track crossings and the layout figures (451 tests passed, 17 listed misses) | "CMC sweep at tt on the chain floorplan, with its layout figures beside the kit's full adders; README: floorplans, pins with two access points, the grid run, the sweep against the table it replaces, the CI time of the sweep's repairs; pending rows of the dense rows that stay open" | 31 min 52 s |
| Release 1 on both extractions: the trial repairs, the resistive FO4 reference and sweep, the drivers' pins, ring_cmc31 alone signed off in CI with the other rings routed for the netlist test (660 tests passed, 14 listed misses) | "pytest routes the three rings, whose final netlists the structure test holds to their descriptions; README" | 38 min 35 s; `make`'s part, up to the verdict of `signoff`, 21 min 51 s. A second clone of the same commit on six cores (`taskset -c 2-7`, at the same time): 31 min 8 s, and 15 min 8 s up to the verdict |
| the same sources, on all eight cores alone (`bash .ci/run`, no taskset) | "runs/ci_times.md: the six-core run was a clone of its own" | 36 min 0 s on eight cores; 15 min 11 s up to the verdict of `signoff` (660 tests passed, 14 listed misses) |
| the dense floorplan of the mirror adder: copies in both halves, `-pinonly` abstracts with the pin rule against obstructions, the jumper against the resistive extraction and `make grid-check` on the five table points (710 tests passed, 13 listed misses) | "Pin rule test: the groups take every met1 track of both halves, the compact floorplan leaves eight" | 47 min 10 s, while the other six cores ran pytest for the first 14 minutes |

# The second configuration

| Run | Commit | Cores | Time |
|---|---|---|---|
| the three rings routed, signed off on "rc" and tabulated, from a clean `build/rings` (`make NPROC=3 structures`) | "Carry bench tables on both extractions: ..." | three, other cores busy | 28 min 2 s |
| the same with the drivers' new pins (`taskset -c 0,1 make NPROC=2 structures`) | "Run histories and timing tables from the README to runs/sweep_cmc_history.md and runs/ci_times.md" | two, while the CMC sweep ran on the other six | 33 min 11 s |

The time was measured on commit "Carry bench tables on both extractions: runs/carry_tt.txt on c with its extraction named, runs/carry_tt_rc.txt on rc", while the other cores of the machine were busy. The spec check took 1,408 s of it. The benches of ring_cmc31 took about 9 and 14 minutes of one core at tt and ss, those of ring_kitfa31 about 10 and 15 minutes, and those of ring_kitinv31 about 10 s each.
