# Earlier CMC sweeps at tt

These sweeps ran on Magic's capacitance-only netlist, before the sweep took the resistive extraction, the 20 ns step with its energy window and the FO4 reference of the resistive abr_inv_1. Their tables were replaced, and each paragraph names the commit of its run.

`taskset -c 0-7 make sweep-cmc` on commit "Sweep: a carry that crosses before every changed input takes its negative delay from the earliest; sweep-check in make test on a folder of its own" ran all 361 points from an empty cache in 14 min 59 s, under the 15 minutes of the architecture's budget. Generation and extraction took 61 s, and simulation 831 s, which is 18.4 s of one core a point against the 20 s of the budget. The largest ngspice process, K = (10, 10), held 481 MB, against the 2 GB budget of a batch. Both fits took under 10 s.

The table was made again by `make sweep-cmc` from an empty cache on commit "Sweep: digest of netlist, deck and reference on every cached point; reference of the sweep's own corner; static power out of E and in a column of its own; extracted netlists in the sweep's folder; arguments checked first", because its first line now carries the reference digest and E no longer holds the static term. D and the ring delay moved by at most 0.12 % and 0.22 %, the areas not at all, and e fell by 0.16 % to 1.5 % (most at (10, 10)). That run shared the eight cores with layout work and took 63 min, so it measures nothing of the budget.

The last of these tables, of the chain floorplan (Mirror adder), is kept as `runs/sweep_cmc_tt_c.csv`, with its selections and fits in `runs/sweep_cmc_tt_c.md` and `runs/sweep_cmc_tt_c_ring_d.md` (made again from the renamed table by `python -m abrisk.eec`). `taskset -c 2-7 make sweep-cmc` made it from an empty cache on commit "Views of abr_fa_cmc_1 with its pins on the hd track crossings: LEF, Liberty at tt and ss, specify blocks and the carry bench made again" in 43 min 26 s on six cores, while CI ran on the other two. That is 40.8 s of one core a point, so this run, too, measures nothing of the budget. Its largest ngspice process held 433 MB. The static power runs from 13.2 nW at (1, 1) to 282 nW at (10, 10).

| Point | K_C1 | K_C2 | Area (um2) | D (ps) | E (fJ) | Static power (nW) | Ring delay (ps) | d | e | ring_d |
|---|---|---|---|---|---|---|---|---|---|---|
| D_min, (0, 1) | 4.5 | 9.5 | 70.07 | 180.1 | 55.00 | 30.3 | 120.9 | 1.564 | 4.960 | 1.050 |
| (1, 3) | 3 | 7 | 57.56 | 185.4 | 42.50 | 22.1 | 131.6 | 1.609 | 3.833 | 1.142 |
| (1, 2) | 1.5 | 4.5 | 47.55 | 208.5 | 30.50 | 18.7 | 161.4 | 1.810 | 2.750 | 1.401 |
| (1, 1), (2, 1), (3, 1) | 1 | 1.5 | 20.02 | 304.3 | 18.30 | 13.5 | 207.1 | 2.642 | 1.650 | 1.798 |
| E_min, (1, 0) | 1 | 1 | 20.02 | 404.2 | 17.77 | 13.2 | 252.3 | 3.509 | 1.603 | 2.190 |

The fit on d over the five distinct points gives e0 = 1.368 (10th to 90th percentile 1.203 to 1.522), d0 = 1.465 (1.337 to 1.568) and gamma = 0.201 (0.087 to 0.426), with an RMS orthogonal distance of 0.023 and a condition number of 35.1. The points with K_C1 much larger than K_C2 lie far to the right (K = (10, 1) has d = 15.7). On the ring delay the selection ends at K = (6, 9.5) (ring_d 0.999, e 5.390), and the fit gives e0 = 1.218 (0.961 to 1.386), d0 = 0.913 (0.820 to 0.970) and gamma = 0.388 (0.216 to 0.962), with an RMS distance of 0.022. Its middle points, (3, 4.5) and (4.5, 7), are not those of the fit on d, which is case 3 of the second review.

Against the table of the floorplan before it (both made with the digest and the static term), the chain moved the curve towards less energy at the same delay:

| Figure | Floorplan before | Chain floorplan |
|---|---|---|
| D_min | (4.5, 9.5), 95.09 um2, d 1.650, e 5.240 | (4.5, 9.5), 70.07 um2, d 1.564, e 4.960 |
| E_min | (1, 1), d 3.485, e 1.591 | (1, 1), d 3.509, e 1.603 |
| least e at d <= 2.0 | 3.100 at (2, 4.5), 60.06 um2 | 2.590 at (1.5, 3.5), 47.55 um2 |
| least e at ring_d <= 1.2 | 4.125 at (4, 6), 72.57 um2 | 3.166 at (3, 4.5), 45.04 um2 |
| fit on d: e0, d0, gamma | 1.211, 1.534, 0.332 | 1.368, 1.465, 0.201 |
| fit on the ring delay: e0, d0, gamma | 1.302, 0.996, 0.233 | 1.218, 0.913, 0.388 |

The least e under a delay bound was read from the two committed tables. The E_min point, abr_fa_cmc_1, is 0.7 % slower and takes 0.8 % more energy than before, because its pins moved onto the track crossings.

## Deck settings

The default charge tolerance of 1e-14 C is more than a 1 fF net holds at 1.8 V, so the truncation error did not limit the step across an edge. With a largest step of 200 ps D moved from 401.6 to 418.4 ps at K = (1, 1). A charge tolerance of 1e-16 C lets the step follow the edges, and a largest step of 1 ns then crosses the settled part of each transition in a few steps. The decks of commit "Design review rows of the sweep budget and the CI of Release 1; pending reason of the sweep" were run again by a script that changed only their options, largest step, model lines and energy measure.

| K | Options, largest step | D (ps) | E (fJ) | Ring delay (ps) | Seconds |
|---|---|---|---|---|---|
| (1, 1) | reltol 1e-5, chgtol 1e-17, 5 ps (reference) | 400.9 | 17.81 | 251.2 | 106 |
| (1, 1) | default, 30 ps (previous decks) | 401.6 | 18.04 | 251.1 | 17 |
| (1, 1) | chgtol 1e-16, 1 ns (this sweep) | 401.5 | 17.72 | 250.6 | 7 |
| (10, 10) | reltol 1e-5, chgtol 1e-17, 5 ps (reference) | 238.8 | 81.35 | 123.3 | 438 |
| (10, 10) | default, 30 ps (previous decks) | 236.4 | 82.49 | 123.8 | 79 |
| (10, 10) | chgtol 1e-16, 1 ns (this sweep) | 238.6 | 81.01 | 123.2 | 34 |

The sweep's settings stay within 0.15 % of the reference in D, 0.6 % in E and 0.2 % in the ring delay. The reference and previous rows measured the energy by integrating the saved power, and the rows of this sweep by the capacitor. Up to seven runs shared the eight cores, so the seconds compare only roughly.

## Energy window and rest

A window of 6 ns, the step of the earlier decks, was too short on the resistive netlist. At K = (4.5, 9.5) and tt the mean power 6 to 8 ns after an edge came out as low as -92 nW in the sweep's deck against +7 nW in a deck with a 20 ps largest step, because a 1 ns step does not follow a tail that still moves. From 15 ns on, the sweep's deck and a deck with a 100 ps largest step agree within 1.8 nW on every state of (4.5, 9.5) and (10, 10), and within 0.02 % in E. The rc netlists of both points were simulated at ss with a 30 ns step as well, and the mean power 15 to 17 ns after each edge is above -1.2 nW on every state. These figures were printed by scripts that ran the sweep's own deck with its largest step or step changed, on the sources of commit "Resistive extraction of the library cells and of the kit cells measured beside them, in a configuration that signoff extract reads; ...".

| Figure at tt, capacitance-only netlist of abr_fa_cmc_1 | Value |
|---|---|
| static power over the 56 states | 1.8 to 9.5 nW, mean 4.0 nW |
| operating point of each state | 0.023 to 0.035 nW, within 0.01 % of the leakage of the tt Liberty |
| E with the 20 ns step, and its move at a 40 ns step | 17.864 fJ, +0.15 % (and +0.10 % at (10, 10)) |

The first two rows were printed by `abrisk.sweep.simulate`, `abrisk.sweep.evaluate` and `abrisk.sweep.leakage`, and the third by `abrisk.sweep.run` at steps of 20 and 40 ns, as `tests/test_sweep.py::test_doubling_the_step_moves_e_by_less_than_a_percent` runs it, on the same sources before the sweep took the resistive extraction. The test holds the move below 1 % at (1, 1) and (10, 10).

## The chain floorplan on the resistive netlist

Every carry copy of this floorplan stood in the lower half (runs/layout_figures_after.md).

The table of the chain floorplan, `runs/sweep_cmc_tt_chain.csv` (committed until the dense floorplan as `runs/sweep_cmc_tt.csv`), holds all 361 points on the resistive netlist, normalised to the resistive abr_inv_1 (D_ref 126.3 ps and E_ref 11.23 fJ). `taskset -c 2-7 make sweep-cmc` made it from an empty cache on commit "README: the commit of the FO4 tables" in 93 min 42 s on six cores, while the other two ran the second configuration. Extraction took 235 s, and simulation 89.2 s of one core a point, 4.8 times the 18.4 s of the capacitance-only decks of 6 ns. The largest ngspice process held 439 MB. At that rate eight cores would take about 67 minutes, past the 60 minutes of the architecture's budget, which is listed in `signoff/pending`. The static power runs from 4.0 nW at (1, 1) to 14.0 nW. `runs/sweep_cmc_tt_chain.md` and `runs/sweep_cmc_tt_chain_ring_d.md` are its selections and fits on d and on the ring delay. CI simulates (1, 1), (4, 4) and (10, 10) again with `make sweep-check`, holds d, e and ring_d within 1 % of the table and the area within 0.01 um2.

![EEC of the chain floorplan at tt](sweep_cmc_tt_chain.png)

| Point | K_C1 | K_C2 | Area (um2) | D (ps) | E (fJ) | Static power (nW) | Ring delay (ps) | d | e | ring_d |
|---|---|---|---|---|---|---|---|---|---|---|
| D_min, (0, 1) | 3.5 | 9.5 | 70.07 | 206.3 | 53.29 | 9.5 | 152.5 | 1.633 | 4.745 | 1.207 |
| (1, 3), (1, 2) | 2 | 4.5 | 45.04 | 229.4 | 32.79 | 5.8 | 170.3 | 1.816 | 2.920 | 1.348 |
| (1, 1), (2, 1), (3, 1) | 1 | 1.5 | 20.02 | 330.8 | 18.54 | 4.1 | 235.1 | 2.619 | 1.651 | 1.861 |
| E_min, (1, 0) | 1 | 1 | 20.02 | 429.8 | 17.97 | 4.0 | 279.3 | 3.403 | 1.600 | 2.211 |

D_min falls at (3.5, 9.5) and at (4.5, 9.5) alike (206.3 ps, d 1.633), and the tie goes to the smaller K, which takes 5 % less energy. The fit on d over the four distinct points gives e0 = 1.410 (10th to 90th percentile 1.178 to 1.523), d0 = 1.576 (1.414 to 1.665) and gamma = 0.133 (0.052 to 0.362), with an RMS orthogonal distance of 0.021 and a condition number of 39.7. On the ring delay the selection runs from (1, 1) to (6, 9.5) (ring_d 1.069, e 5.476), and the fit gives e0 = 1.200 (0.958 to 1.418), d0 = 0.971 (0.869 to 1.050) and gamma = 0.386 (0.132 to 0.886), with an RMS distance of 0.020.

Against the capacitance-only table of the same floorplan (`runs/sweep_cmc_tt_c.csv`, each normalised to the abr_inv_1 of its own extraction):

| Figure | Capacitance only | Resistive |
|---|---|---|
| D_min | (4.5, 9.5), 70.07 um2, d 1.564, e 4.960 | (3.5, 9.5), 70.07 um2, d 1.633, e 4.745 |
| E_min | (1, 1), d 3.509, e 1.603 | (1, 1), d 3.403, e 1.600 |
| least e at d <= 2.0 | 2.590 at (1.5, 3.5), 47.55 um2 | 2.598 at (1.5, 3.5), 47.55 um2 |
| least e at ring_d <= 1.2 | 3.166 at (3, 4.5), 45.04 um2 | 3.873 at (3, 7), 57.56 um2 |
| fit on d: e0, d0, gamma | 1.368, 1.465, 0.201 | 1.410, 1.576, 0.133 |
| fit on the ring delay: e0, d0, gamma | 1.218, 0.913, 0.388 | 1.200, 0.971, 0.386 |

| K | D (ps), c / rc | Ring delay (ps), c / rc | d, c / rc | ring_d, c / rc |
|---|---|---|---|---|
| (1, 1) | 404.2 / 429.8 (+6.3 %) | 252.3 / 279.3 (+10.7 %) | 3.509 / 3.403 (-3.0 %) | 2.190 / 2.211 (+1.0 %) |
| (2, 2) | 329.1 / 355.5 (+8.0 %) | 199.4 / 218.9 (+9.8 %) | 2.857 / 2.815 (-1.5 %) | 1.731 / 1.733 (+0.1 %) |
| (4.5, 9.5) | 180.1 / 206.3 (+14.5 %) | 120.9 / 141.3 (+16.8 %) | 1.564 / 1.633 (+4.5 %) | 1.050 / 1.119 (+6.6 %) |
| (10, 1) | 1812.9 / 1864.7 (+2.9 %) | 595.3 / 639.5 (+7.4 %) | 15.737 / 14.764 (-6.2 %) | 5.168 / 5.063 (-2.0 %) |
| (10, 10) | 238.0 / 274.7 (+15.4 %) | 125.0 / 147.3 (+17.9 %) | 2.066 / 2.175 (+5.3 %) | 1.085 / 1.167 (+7.6 %) |

Over the grid the resistance lengthens D by 2.9 to 16.2 % (median 10.8 %) and the ring delay by 6.8 to 18.7 % (median 13.2 %), against 8.5 % for D_ref, so the normalised curve bends as well as shifts: the large points lose against abr_inv_1 and the small ones gain. The figures were read from the two committed tables and the reports of `python -m abrisk.eec`.

## Five points of the chain and dense floorplans

From `runs/sweep_cmc_tt_chain.csv` and the dense floorplan's `runs/sweep_cmc_tt.csv`, both on the resistive netlist.

| K | Area (um2), chain / dense | D (ps), chain / dense | Ring delay (ps), chain / dense | E (fJ), chain / dense |
|---|---|---|---|---|
| (1, 1) | 20.02 / 20.02 | 429.8 / 429.8 | 279.3 / 279.3 | 17.97 / 17.97 |
| (2, 2) | 47.55 / 35.03 | 355.5 / 430.6 (+21 %) | 218.9 / 253.3 | 28.64 / 30.51 |
| (4.5, 9.5) | 70.07 / 47.55 | 206.3 / 241.5 (+17 %) | 141.3 / 147.7 | 56.35 / 58.55 |
| (10, 1) | 105.10 / 65.06 | 1864.7 / 2147.5 (+15 %) | 639.5 / 687.9 | 74.55 / 75.85 |
| (10, 10) | 105.10 / 65.06 | 274.7 / 342.4 (+25 %) | 147.3 / 152.8 | 85.76 / 90.15 |
