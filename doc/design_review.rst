Design review
=============

Before any design work, the plan of the library (Abrisk architecture) went through a design review. The reviewers had no part in the plan and were given only the library requirements and the plan. Concrete cases were worked through the plan, and only faults that could be shown were reported, each with its failing case. The plan was then fixed, and no requirement was eased. The findings are those of Design review of the architecture and keep its numbers.

First review
------------

Every finding is covered by a part of the library that is not built yet. Until that part exists, the cover is held open as a row of signoff/pending under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Abutted rings cannot sit between taps
     - ORFS inserts taps at step 2_3 with ``tapcell -distance 14``. The 31 abutted stages of ring_kitfa31 span 228 um, so a FIRM row overlaps about eight taps, or without taps its middle stage lies about 114 um from one against the kit's 15 um.
     - high
     - The block's TAPCELL_TCL places the stages, each followed by a one-site slot that holds a tap or a fill_1 in each hd row. ``tapcell`` then fills the rest, and the routed check's Magic rules hold the distance.
     - The slot placement script (``abrisk/structures.py``) places the 31 stages of each Release 1 ring with a tap or fill slot after each, and the drc item of every ring passes, whose Magic rules include the 15 um tap distance (LU.2). The routed driver block passes its routed check too.
   * - 2
     - CI misses 60 minutes on two cores
     - Rings run by the project and again by signoff, two ring faults, characterisation of abr_fa_cmc_1 and four ORFS blocks add up to at least 148 core-minutes in Release 1. That is at least 74 minutes on two cores, and about 165 minutes in Release 2.
     - high
     - Each ring is simulated once per corner as a signoff bench, and the project reads report.json. Every budget row is measured with ``nproc`` at 2, and structures beyond the room in CI move to make targets with one point checked in CI.
     - The CI time under ``taskset -c 0,1``, kept in the README. Release 1 whole, with the characteriser, the driver block, the three rings with their benches and faults, took 38 min 11 s on a clean clone (README, CI time). Release 2 is held to the same bar by finding 14.
   * - 3
     - Ring transients are far too long
     - Periods 10 to 20 of a 31-stage kit fa_1 ring at ss (period 17.1 ns) need 351 ns of simulation at 3 s per simulated ns with a 10 ps step, about 17.5 minutes for one run.
     - high
     - The bench settles for two periods, measures periods 3 to 6 and uses a largest step of 30 ps. Half-periods agreed within 0.1 % by period 3, and 30 ps moved the period by 0.3 % against 10 ps.
     - The ring benches (``benches/ring_*.sp``) settle for two periods and measure periods 3 to 6 with a largest step of 30 ps and KLU. Their run times are in the README (Rings).
   * - 4
     - Characterisation load axis and process split
     - With the load index of the kit fa_1 (top 157 fF at tt), a K = 1 CMC carry output needs 6.5 ns at tt and 23.5 ns at ss, five to six times the top input slew. One process for abr_fa_cmc_1 at ss runs about 19 minutes on one thread.
     - high
     - Each output's load index ends where its slew at the slowest corner reaches the top input slew (near 30 fF at K = 1). One process runs for each cell, input pin and corner, and the time step and window follow the expected slew.
     - The characteriser cuts each load index at the slow-corner slew limit: abr_fa_cmc_1 ends at 13.9 fF (COUT_N) and 8.92 fF (SUM_N), and abr_inv_1 at 36.4 fF. Release 1 characterisation takes 9 min 13 s on two cores, and the arcs check passes for every arc of abr_fa_cmc_1 at tt and ss (README, Characterisation).
   * - 5
     - Bring-up puts the speed of a die onto the tt curve
     - A die 12 % slow (two sigma of global variation) is marked on the tt curve with the tt overhead removed. The CPL curve spans only 1.21 in delay, so the point moves across most of it.
     - high
     - An abr_inv_1 ring in the array measures the die speed s. The overhead is scaled by s, and the stage delay is normalised by s times the tt FO4 delay of abr_inv_1.
     - The bring-up round-trip test, in which a simulated ss measurement returns the tt stage delay within 5 %. Not built yet (array and bring-up), listed in signoff/pending as ``project:review:5``.
   * - 6
     - The CPL ring of the array is two loops
     - A NAND on the true rail and a NOR on the complement rail, with the rails not crossed, make two loops of one inversion each, joined only by the weak restoring pMOS. The NAND and NOR differ by up to 40 ps per period at tt and 59 ps at ss, so the rails can slip towards in-phase.
     - high
     - The ring is closed from the true rail only, with CIN = NAND(EN, COUT31), CIN_N = AND(EN, COUT31) and a matched dummy load on COUT_N31. Every CPL ring is simulated for 100 periods at ss with a rail-phase check.
     - The CPL rail test. Not built yet (rings and array), listed in signoff/pending as ``project:review:6``.
   * - 7
     - Liberty energy subtracts CV^2 on the wrong edges
     - Subtracting the load's CV^2 on every output edge gives the kit inv_1 at 9.5 fF a rise-plus-fall energy of 6.6 fJ less 30.8 fJ, which is -24.2 fJ. For abr_fa_lp_1, which charges its load through its input pin, it gives about -0.5 pJ at the top load.
     - medium
     - CV^2 is subtracted only on an edge where the supplies of the cell charge the load.
     - The arcs check (energy within a factor of 1.35) passes for abr_inv_1 at tt and ss, and tests/test_liberty_figures.py compares the rise and fall energies of one table entry with a second simulation. The LP energy check against the charge drawn needs abr_fa_lp_1, so the finding stays listed in signoff/pending as ``project:review:7``.
   * - 8
     - The array uses CMC cells that have no views
     - The CMC points at E_min and D_min were sweep points built only in build/, so the ORFS link of the array stops and signoff does not check them. The E_min point is expected to be K = 1, which is abr_fa_cmc_1.
     - medium
     - The D_min point becomes the library cell abr_fa_cmc_4 with all views. The E_min slot carries the abr_inv_1 speed ring of finding 5.
     - The full check on every array cell. Not built yet (array), listed in signoff/pending as ``project:review:8``.
   * - 9
     - LP ring delay is not the quantity of the sweep
     - In a segment of four LP stages after an inverter the Elmore delays are 4, 3, 2 and 1 RC (mean 2.5 RC), while a single LP in the sweep driving one load copy sees 1 to 2 RC. The ring stage delay is 1.25 to 2.5 times the recorded one, and the point lands on the wrong K.
     - medium
     - For LP, the ring delay at each K point is the mean stage delay of one whole segment.
     - The ring-delay comparison at the library point against ring_lp. Not built yet (sweep and rings), listed in signoff/pending as ``project:review:9``.
   * - 10
     - Chain exponent mistakes a fixed offset for growth
     - A linear chain D = t0 + n t, with a driver delay t0 of one stage, gives p = 0.84 over n = 2 to 16. A mildly quadratic chain gives p below 1.
     - medium
     - The chain delay is measured from the CIN of the first stage to the carry of the last, and both p and b / a of c + a n + b n^2 are reported. Case 4 of the second review changes the fitted form.
     - ``tests/test_chain.py`` fits linear chains with offsets of plus and minus one stage delay and finds p = 1.000 with b / a near 0, and p = 2.000 for a chain growing as n^2. The chain delay measured from the first stage's CIN needs the chains, which are not built yet, so the finding stays listed in signoff/pending as ``project:review:10``.
   * - 11
     - The EEC fit is ill-conditioned on narrow curves
     - A CPL-like curve (ratios 1.21 and 1.25, gamma 0.04) with 1 % scatter gives gamma from 0.011 to 0.052 at the 10th and 90th percentiles, and a three-point fit has no residual to show it.
     - medium
     - The fit reports its residual, the condition number and a bootstrap interval with a fixed seed, and marks a three-point fit as determined.
     - The fit reports the RMS orthogonal distance, the condition number and bootstrap intervals (200 resamples, seed 1), and marks a three-point fit as determined. ``tests/test_eec.py`` fits the CPL-like curve with 1 % scatter, and each interval covers its true value. The same table passed through the selection first keeps four points, and its intervals miss all three values. That case is kept as a listed miss (README, Energy-delay analysis).
   * - 12
     - Sweep time per point and memory per batch
     - With fingers a CMC point averages about 48 devices and 9 s of simulation before parasitics, extraction and layout, so 361 points take 45 to 60 minutes on two cores. At about 250 MB a point, batches of 45 points need about 11 GB each.
     - medium
     - The budget is 20 s a point, with batches of at most eight points. The ring delay is taken from the test circuit instead of a 31-stage ring at every point.
     - The measured time per point of the sweep, reported with its run. ``taskset -c 0-7 make sweep-cmc`` ran the 361 points in 14 min 59 s, 18.4 s of one core a point, and its largest ngspice process held 481 MB (README, Sweep). A deck holds at most eight points, but one point a deck measured faster, because each point's edges set the time step of the whole deck. The charge tolerance of the decks is 1e-16 C with a largest step of 1 ns, within 0.6 % of a reference run in D, E and the ring delay.

Second review
-------------

A second review of the fixed plan against the library requirements found four more cases, by reading alone. Case 1 is covered by the ratio of the Release 1 rings and case 4 by the chain fit and its test. The parts that cases 2 and 3 concern (ring_cpl, and the ring-delay selection of the topologies after CMC with the bring-up) are held open in signoff/pending until their part and test are built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Case
     - Severity
     - Fix
     - Status
   * - 1
     - Each stage of the abr_fa_cmc_1 ring drives a routed net across a cell and a slot, which the directly connected extracted copies of the sweep lack. An estimated 1 to 1.5 fF on a node of about 10 fF makes the ring stage about 10 % slower than the sweep's figure, even on an exactly tt die. The inverter ring gives s = 1 and removes none of it, so the K = 1 cell is marked away from its own point, possibly beyond the end of the curve. The single comparison with the extracted ring has no limit and corrects nothing.
     - high
     - The ratio of the sweep's ring delay to the extracted ring stage delay at tt for the same cell is applied before a point is placed. That ratio has a limit.
     - ``make structures`` reports the stage delay of ring_cmc31 at tt over the mean carry delay of abr_fa_cmc_1 in the carry bench, both on the resistive extraction, and fails outside 1.0 to 1.5 or on figures of two extractions (``abrisk/rings.py`` gives the reason for each bound). The bring-up, which divides by the ratio, is not built yet.
   * - 2
     - With A and B static and an inverting output stage, COUT follows CIN_N and COUT_N follows CIN. After 31 stages and one crossing each path closes on itself with 31 inversions and can oscillate alone. ring_cpl has no enable, so both rails can power up equal on silicon and run in phase. The bench starts from complementary ``.ic`` values without noise, and two nearly matched loops can stay complementary for 100 periods with no locking at all.
     - high
     - The CPL bench gets a second start with both rails equal and must reach complementary rails within the time that the bench states. If it does not, the rails are coupled at the crossing.
     - Not built yet (rings), listed in signoff/pending as ``project:case:2``.
   * - 3
     - Search and selection minimise e^i d^j with d the worst delay over all 32 carry transitions. In the TGDC ring A = 1 and B = 0, so K_X does not speed up the CIN arc, while the fast points for d need a larger K_X, which costs energy. The reported ring curve is therefore not the minimum-energy curve.
     - medium
     - Search, selection and fit run a second time with the normalised ring delay in place of d, and bring-up uses that curve.
     - ``make sweep-cmc`` selects and fits the CMC sweep on d and again on the ring delay (``runs/sweep_cmc_tt_ring_d.md``), whose middle points differ from those on d. The TGDC, CPL and LP sweeps and the bring-up that uses the ring curve are not built yet, so the case stays listed in signoff/pending as ``project:case:3``.
   * - 4
     - The chain fit of a n^p has no offset term. A linear chain with an offset of one stage delay (D = 3, 5, 9, 17 at n = 2, 4, 8, 16) gives a least-squares p of 0.84, outside the 0.05 of the test, and a test written with a small offset would still pass.
     - medium
     - The form D(n) = c + a n^p replaces the log-space fit of a n^p. Its test uses offsets of plus and minus one stage delay.
     - ``abrisk/chain.py`` fits D(n) = c + a n^p and c + a n + b n^2. With D = 3, 5, 9, 17 at n = 2, 4, 8 and 16 it finds p = 1.000 where the fit of a n^p gave 0.84 (``tests/test_chain.py``).

Review of the changes of the second turn
----------------------------------------

The second turn changed the plan: adders on shared stage rows with li1 pins on the hd grid, rings as signoff cells of their own, the ring-delay ratio, one simulation layer and a new order of work. One reviewer read the requirements and the changed plan, and the findings keep the numbers of Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The flow changes the netlist of a ring
     - With the sky130hd defaults, ORFS maps the ties of ring_cmc31 to one HI and one LO cell, ``repair_tie_fanout`` then gives each of the 62 tied pins its own conb_1, ``buffer_ports`` adds a kit buffer on the output, and timing-driven placement runs ``remove_buffers``, which can take out abr_clkbuf_8. The schematic generated from the description has none of this, so lvs fails on every ring.
     - high
     - Every structure's config.mk sets SKIP_REPAIR_TIE_FANOUT=1, DONT_BUFFER_PORTS=1 and GPL_TIMING_DRIVEN=0. The tie cells are instances of the description, placed by the structure's script, and a test holds the final netlist equal to the description.
     - Every ring's config.mk (``flow/rings/config.mk``) sets the three variables, skips incremental and clock-tree repair, and marks every instance and net dont-touch before the floorplan. The lvs item of each ring passes, and ``tests/test_structures.py`` holds the final netlist of each ring equal to its description.
   * - 14
     - Every ring in every CI run breaks the budget from Release 2
     - At 17 minutes before the rings, characterisation of the four Release 2 cells (9 minutes or more), six ring blocks and a chain block through ORFS (3 minutes each), twelve ring benches two at a time (18 minutes), the ring faults (10) and four sweep topologies (8) add up to about 83 minutes on two cores.
     - high
     - The budget table is kept per release and measured on two cores. Release 1 keeps its three rings in CI with a lean bench and faults on the project's own oscillation check. From Release 2 on, CI signs off the library, the routed block and one ring of each kind, and the other rings are signed off by a make target whose short report is committed.
     - The CI time on two cores in the README, for each release. Release 1 takes 38 min 11 s with its three rings, benches and faults. Release 2 is not built yet, so the finding is listed in signoff/pending as ``project:review:14``.
   * - 15
     - The 100-period CPL check cannot finish in a signoff run
     - At 0.56 to 0.83 minutes of one core per period at ss, 100 periods of ring_cpl take 56 to 83 minutes, past the 30-minute run limit of signoff and the 60 minutes of CI.
     - high
     - CI measures the drift of the rail phase over periods 3 to 12 and holds its extrapolation to 100 periods within the limit. The 100-period run at ss, started with both rails equal, is a make target whose result is committed.
     - The CPL rail test. Not built yet (ring_cpl), listed in signoff/pending as ``project:review:15``.
   * - 16
     - The routed block misses row cells from Release 2
     - A chain block of CMC and LP chains driven by abr_inv_1 holds no abr_inv_4, abr_clkbuf_8, abr_clkbuf_16, abr_fa_tgdc_1 or abr_fa_cpl_1, and the Release 3 array holds no abr_inv_4 or abr_clkbuf_8, so the routed check fails in both releases.
     - medium
     - The driver block stays the ``[routed]`` block in every release and gains one instance of every new row cell. Chains and the array are checked as cells of their own.
     - The routed item, which passes today on the driver block with all four Release 1 row cells. The case itself arises with the first Release 2 row cell, so the finding is listed in signoff/pending as ``project:review:16``.
   * - 17
     - Shared finger copies cannot draw the CMC grid
     - At (K_C1, K_C2) = (10, 1) the carry nMOS needs seven copies. If the pMOS shared that count, each pMOS finger would be 0.06 um, below the 0.42 um where the models have a bin. 182 of the 361 points have such a finger.
     - medium
     - A stage row counts nMOS and pMOS copies apart, and a copy without its pMOS (or nMOS) leaves that side empty.
     - ``cells/adder_rows.py`` takes one width list for each side. ``make grid`` runs drc, lvs and lef over all 361 points of the grid and the pin rule over their LEF (README, Mirror adder).

The reviewer also noted, as low, that the characteriser predates the simulation layer. When the characteriser moves onto that layer, its Liberty must stay within the ``[[rebuilt]]`` tolerance, or the change is explained and the Liberty committed again. The characteriser, the FO4 and carry benches, the oscillation check and the sweep now share one layer (``abrisk/spice.py``), and both Liberty files rebuilt on it are byte-identical to the committed ones.

Review of the changes of the third turn
---------------------------------------

The third turn changed the plan again: dense stage rows, the Release 2 circuits, one description of each topology, one point a deck, the search of four-factor topologies, the CPL and LP test circuits, the kit's reference points and a second signoff configuration. One reviewer read the requirements, the changed plan and the earlier findings, and the findings keep the numbers of Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The load index rule leaves abr_fa_lp_1 without Liberty
     - The outputs of LP follow an input through a transmission gate, so at ss a 1.5 ns ramp on CIN gives a COUT slew of 1.72 ns already at 5 fF (K = 1, A = 1, B = 0, before layout). The characteriser ends the load index where the output slew reaches 1.5 ns, finds that past its first probe and writes no Liberty.
     - high
     - For an output without drive, the load index ends where its slew at ss exceeds its slew at the lightest load by the top input transition, found from the same probes. A characteriser test covers a pass-through output with a case just past the limit.
     - The liberty and arcs items of abr_fa_lp_1. Not built yet (abr_fa_lp_1), listed in signoff/pending as ``project:review:18``.
   * - 19
     - The characterisation of CPL alone breaks the Release 2 CI budget
     - Run pin by pin, abr_fa_cpl_1 needs 7,056 points over six pins and two corners, four times the mirror adder, which is 28 to 37 minutes on two cores for CPL and at least 39 minutes for the four Release 2 cells against the plan's 25.
     - high
     - A legal pair switches together, so one process and one transient give the arcs of both pins of a pair. Both rails of an output take the same load index and are measured in one run, which brings CPL to about 1,764 points.
     - The CI time on two cores in the README for each Release 2 cell. Not built yet (abr_fa_cpl_1), listed in signoff/pending as ``project:review:19``.
   * - 20
     - The energy of LP depends on the length of the pattern step
     - In state 001 the P node of LP is held low only through two pMOS and stalls at 0.76 V (tt), which draws a static current from the CIN driver through the cell to the A driver: 3.4 uA at (K_X, K_C) = (1, 1) and 54 uA at (1, 10). E then grows from 13.7 to 16.0 fJ at (1, 1) and from 250 to 330 fJ at (1, 10) when the step goes from 6 to 12 ns.
     - high
     - The static power of each state is measured at the end of its step and taken out of E times the step. The static power is a column of its own in the points table, and a test holds that doubling the step moves E by less than 1 % at a CMC point and at LP (1, 10).
     - The sweep takes each state's static power, the mean over the rest of its step, out of the energy of the window after each edge and writes it as the column ``static_power`` (``abrisk/sweep.py``, finding 26). ``tests/test_sweep.py`` holds that doubling the step moves E by less than 1 % at the CMC points (1, 1) and (10, 10), and compares the static power of the worst transition's state with a deck of its own at (1, 1) (README, Sweep). The LP point needs abr_fa_lp_1, so the finding stays listed in signoff/pending as ``project:review:20``.
   * - 21
     - The search of four-factor topologies does not fit 30 minutes, and parallel descents are not reproducible
     - A coarse TGDC point holds about 86 devices and a CPL point about 80, against 54 for the CMC grid, so a point takes about 28 to 35 s of one core and 700 points 41 to 51 minutes on eight cores. If the 28 descents run side by side, which points fall inside the budget depends on timing, and the committed table cannot be made again.
     - medium
     - The descents run in synchronous rounds in a fixed order, and the budget is checked only between rounds. The budget stays 700 points, and the time of the make target is measured on a few coarse points first and stated.
     - The search's tests (a fixed order of rounds gives the same table twice) and its measured time. Not built yet (the search), listed in signoff/pending as ``project:review:21``.
   * - 22
     - A cached sweep point survives a change of generator
     - The sweep skipped every point whose cache record existed, keyed by cell name and corner, while it rewrote the layouts and areas. ``make sweep-cmc`` after a change of the generator would report 361 cached points and commit new areas beside old D, E and ring delays.
     - high
     - A cache record carries a digest of the point's extracted netlist, its deck (models, options, step) and its D_ref and E_ref, and the first line of the points table carries the digest of its reference. A record whose digest differs is simulated again.
     - ``tests/test_sweep.py`` changes a cached point's netlist and sees it simulated again, does the same for a change of step, and holds the digest to the netlist, the deck and the reference and not to the folder. ``make sweep-check`` refuses a table whose reference digest differs from that of the corner it runs at.

The reviewer also noted three lesser points. The sweep at ss divided by the tt FO4 figures. It now reads the FO4 table of its own corner (``runs/fo4_ss.txt`` at ss, made by ``make fo4``) and refuses a table made at another corner or a corner without one, which ``tests/test_sweep.py`` covers. The swing of the SUM output of LP is to be stated from the drive and step of the logic check of signoff, not from a deck with a unit inverter, which belongs to abr_fa_lp_1 and its rows in signoff/pending. The README's count of characterisation points did not add up, and it now gives 1,764 of the 2,058 points of Release 1 to abr_fa_cmc_1, in six processes of 294 points.

Review of the fourth plan
-------------------------

The plan was changed after the dense stage rows stopped at the halves: copies in both halves on shared columns, two extractions and the static power of a window. One reviewer read the requirements and the changed plan. Finding 23 was found when the plan was built, and findings 24 to 26 are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The halves cannot join a net on li1 or met1
     - Every Euler path of the mirror carry has COUT_N inside, so each copy joins COUT_N across its channel on li1, and the gates between two joins leave neither on li1 nor on poly. At (4.5, 9.5) ten gates escape by poly through the VPWR rail into the upper half, which therefore stays empty (70.07 um2, 0.504 um of gate width per um2).
     - high
     - Upper copies stand on the gate columns of the copies below, shared through the rail. met1 may carry any net inside one half, the LEF is written with ``lef write -pinonly``, and a shared column contacted in one channel may reach 4.0 um of poly.
     - ``make grid``: drc, lvs, lef and the pin rule at all 361 points of the dense floorplan (README, Mirror adder). ``tests/test_cmc.py`` holds the area targets at (2, 2), (4.5, 9.5) and (10, 10), the copies in both halves of every group and the jumper against the resistive extraction. The density of nMOS-heavy points and the poly run of the four compact points stay open as ``project:layout:density`` and ``project:layout:poly_run``, with their tests as listed misses.
   * - 24
     - Figures of the two extractions are set beside each other
     - With ring_cmc31 on the capacitance-only netlist and the kit rings on the resistive one, the ring table would give ring_cmc31 a lead of 18.5 % over ring_kitfa31 where both extractions give 8 %, and the ring-delay ratio would read 1.182 instead of 1.302.
     - high
     - Every figure set beside silicon comes from the resistive extraction, the rings from the second configuration. Each figure carries its extraction, and a tool that divides or compares two figures refuses a mixed pair.
     - The FO4 tables name their extraction and refuse to mix two (``tests/test_fo4.py``), the sweep refuses a reference or netlist of the other extraction in both orders (``tests/test_sweep.py``), and the ring table and the ring-delay ratio refuse a mixed pair in both orders (``tests/test_rings.py``, ``tests/test_carry.py``).
   * - 25
     - Kit cells stay capacitance-only under a resistive configuration
     - ``parasitics = "rc"`` in ``[library]`` gave the kit inv_1 a netlist with no resistor and no warning, so the FO4 table set abr_inv_1 at 125.0 ps (rc) beside the kit inv_1 at 96.9 ps (c), a ratio of 1.290 where like for like gives 1.19.
     - high
     - Every kit cell measured beside the library is a ``[[cell]]`` of its own with ``parasitics = "rc"`` (``signoff/resistive.toml``), and the simulation layer refuses a netlist without resistors wherever the resistive one is required.
     - ``spice.extraction_of`` and its tests in ``tests/test_spice.py`` (both orders), used by the FO4 bench and the sweep. ``make fo4`` gives the kit inv_1 104.6 ps on the resistive netlist.
   * - 26
     - An operating point is not the static power of LP
     - Before layout, LP at K = (1, 1) and tt, stepped from 101 to 001, holds node P at 0.739, 0.717 and 0.702 V at 6, 12 and 18 ns and draws 5.24, 3.81 and 3.03 uW, while ``.op`` gives 0.485 V and 0.025 uW. Doubling the step then adds 3.3 fJ a transition (+24 %) at (1, 1) and 0.4 % at (1, 10), so a step test at (1, 10) alone passes.
     - high
     - E is the energy in a fixed window after each edge less the state's static power times the window, and the static power is the mean over the rest of the step. The operating point gives the leakage floor only. The step test covers CMC (1, 1) and (10, 10) and LP (1, 1) and (1, 10).
     - ``tests/test_sweep.py``: the window and rest measures, a negative static power past the deck's noise stopping the sweep before any table, the step test at CMC (1, 1) and (10, 10), and the operating points of abr_fa_cmc_1 against its Liberty's leakage. The LP points need abr_fa_lp_1, listed in signoff/pending as ``project:review:26``.

The reviewer also noted three lesser points. A 700-point search at two to four times the capacitance-only time may take 175 minutes on eight cores, so the search sets its budget in points from the measured time of its coarse points, which belongs to the search. With ``-pinonly`` a pin's own li1 outside its label becomes an obstruction, so the pin rule must keep each access point 0.17 um from it, which belongs to the dense rows. The energy hand check refused any resistor and the static-power check compared end-of-step power. The energy check now merges the nodes that resistors join into their nets (``tests/test_energy_check.py``), and the static-power check compares the mean over the rest of the step with a deck of its own.

Findings of the dense rows
--------------------------

The dense rows were built on the fourth plan, and their resistive sweep found one fault in it.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The COUT_N jumper slows every upper copy
     - The jumper is 1.31 kohm in the resistive extraction, and every upper copy drives COUT_N through it. Against the chain floorplan, D grows by 16 % at the median of the 357 points past the compact floorplan and by 35 % at (1, 2), where one of the two pMOS fingers stands in the upper half. D_min moves from d 1.633 at 70.07 um2 to d 1.816 at 47.55 um2.
     - medium
     - A second jumper past the last group where the site rounding leaves room, a wider jumper in a wider gap, and a choice of floorplan that keeps more of the pull-up in the lower half at equal width. Not built.
     - The sweep's comparison of the two floorplans (README, The CMC sweep at tt). Listed in signoff/pending as ``project:review:27``.
