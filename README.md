# Abrisk

Abrisk is a SKY130 standard-cell library of one-bit full adders and their drivers, with the ring oscillators and carry chains that measure the adders on silicon. The cells are double height (5.44 um) on their own site, `abr_dbl`, and sit in the 2.72 um rows of sky130_fd_sc_hd with ground on both outer rails and power in the middle. Every layout is generated in Python from the project's own laygo2 technology for SKY130 in `tech/`, drawn from the kit's design rules. Only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt are used, at L = 0.15 um and W_min = 0.42 um.

## Set-up

Two commands do all the work on a fresh machine:

    make        # installs the Python environment on first use, builds the library and signs it off
    make test   # builds, signs off, prints signoff/pending, runs pytest and sweep-check

On a clean clone with an empty HOME, `make` takes 22 minutes on two cores and 15 minutes on all eight, and `make test`, which does the same work first, takes 39 and 36 minutes. These are `.ci/run` runs (`runs/ci_times.md`): the two-core one on commit "pytest routes the three rings, whose final netlists the structure test holds to their descriptions; README", and the eight-core one, alone on the machine, on commit "runs/ci_times.md: the six-core run was a clone of its own", with the same sources. `make` ends at the verdict line of `signoff`.

`make setup` alone creates `.venv` from `requirements.txt` and installs Debian's python3-venv when it is missing. `.ci/run` is what CI runs on a clean clone. Longer runs have targets of their own: `make grid` (every point of the mirror adder's K grid through drc, lvs, lef, the pin rule and the layout figures), `make figures` (the layout figures of five points beside the kit's full adders), `make sweep-cmc` (the energy-delay sweep of the mirror adder, 94 minutes on six cores), `make structures` (the three rings on the resistive extraction), `make carry`, `make fo4`, `make optimism` and `make eec-example`.

The build needs these tools of the machine image: Magic, Netgen, KLayout, ngspice and OpenROAD, with the sky130A PDK under `$PDK_ROOT`, and `signoff`. The project does not write or change any check that `signoff` makes. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is printed by `make test`, and no release is cut while that list holds a row.

Recipes run with the user's `TMPDIR`, or with `/tmp` where none is set, because Yosys's abc hangs under a long temporary path.

## Row and site

| Item | Value |
|---|---|
| Site | `abr_dbl`, 0.46 x 5.44 um, CLASS CORE, SYMMETRY X Y (`lef/abr_site.lef`) |
| Rails | met1, 0.48 um wide, at y = 0 (VGND), 2.72 (VPWR) and 5.44 (VGND), with li1 and mcon under each |
| N-well | 1.305 to 4.135 um, continuing the wells of the hd rows above and below |
| Implants | nsdm to 1.015 um and from 4.425 um, psdm 1.355 to 4.085 um, hvtp 1.25 to 4.19 um, over the whole width |
| Pins | li1 only, labelled in the top cell, each covering an li1 track (x = 0.23 + 0.46 k um) where an mcon and its met1 keep 0.14 um from every other net's met1 |
| Taps | none in the cells; the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 in the hd rows |

The two VGND rails are separate pieces that the row joins, so the configuration lists VGND under `joined`.

## Cells

| Cell | Function | Area (um2) | Kit cell | Kit area (um2) | State |
|---|---|---|---|---|---|
| abr_inv_1 | Y = !A | 7.507 | sky130_fd_sc_hd__inv_1 | 3.75 | every signoff item passes |
| abr_inv_4 | Y = !A | 12.51 | sky130_fd_sc_hd__inv_4 | 6.26 | every signoff item passes |
| abr_clkbuf_8 | X = A | 27.53 | sky130_fd_sc_hd__clkbuf_8 | 13.76 | every signoff item passes |
| abr_fa_cmc_1 | COUT_N = !maj(A, B, CIN), SUM_N = !(A ^ B ^ CIN) | 20.02 | sky130_fd_sc_hd__fa_1 | 20.02 | every signoff item passes |

The single-stage inverters use only the lower half of their double-height frame, so they take about twice the area of the kit's single-height cells. abr_inv_4 carries four times the width of abr_inv_1 in three fingers of 0.56 um. abr_clkbuf_8 has its first stage (three fingers of 0.42 um nMOS and 1.0 um pMOS) in the upper half and its output stage (eight fingers of 0.55 um nMOS and 1.0 um pMOS) in the lower half, joined by a poly riser past the output stage that crosses under the VPWR rail. Its stage sizes were chosen to balance the rise and fall delays, which agree within 2 % at FO4 (below). The areas are the `CELL.area_um2` figures of `signoff run signoff/abr.toml` on commit "abr_inv_4 and abr_clkbuf_8: layouts, schematics, models, LEF and Liberty". The kit areas are those of their LEF views.

abr_fa_cmc_1 is the 24-transistor mirror adder without output inverters, all devices at W_min, in eight sites (3.68 x 5.44 um). It takes the same area as the kit fa_1. Its description and drawing are covered in Mirror adder below.

Every other cell of the library is listed in the signoff configuration from the start, and its rows in `signoff/pending` say why it is not built yet.

## Layout generation

`tech/sky130.yaml` holds the layer map (the kit's GDS numbers), the design rules the templates use, the row bands and the grids. `tech.Tech` reads and checks it, and builds laygo2's placement grid (0.46 um by 0.005 um) and routing grids for li1, met1 and met2. `tech.Templates` holds laygo2 `UserDefinedTemplate`s for a row device of nMOS or pMOS with any finger count (diffusion, gates and contact columns), a poly contact, and the frame of rails, wells, implants, `areaid.standardc` and prBoundary. A device's finger width must lie between W_min and the height of its diffusion band (0.65 um for nMOS, 1.0 um for pMOS), so a wider device is given more fingers.

Cell generators in `cells/` place template instances on the placement grid of a laygo2 `Design`, add the li1 straps and the pins, and write GDS. The adders place one instance of the `stage` template for each row (Mirror adder, below). `make cells` builds every library layout into `build/gds/`, and `make lef` writes the abstracts into `build/lef/` with Magic (`tech/write_lef.tcl`). The committed `lef/` files must equal the rebuilt ones.

The abstracts are written with `lef write -pinonly -toplayer`. With `-pinonly` a pin is exactly the li1 rectangle of its label and the rest of its net goes into OBS. Magic takes one label of a net, so a pin is always one rectangle. With `-toplayer` a supply pin is its met1 rail, and the li1 rail under it is an obstruction. `-hide` would fill the cell around the pins with obstructions and close every free met1 track, and `-tech` would repeat the kit's layer definitions, so neither is used.

laygo2 0.6.9 writes GDS only through gdspy, which is not in the pinned set, so `tech/export.py` writes the GDS with gdstk from the laygo2 design. This is the one use of the gdstk fallback, and every cell goes through it. laygo2 also imports matplotlib at start-up, so matplotlib is pinned too.

## Mirror adder

The adder is drawn from stage rows (`cells/adder_rows.py`). A row is data: its gates in diffusion order (an Euler path), the node of each column between them (none for a series node, which gets no contact) and one finger width per copy on each side. Copies repeat the path, every other one reversed, and share their end column. A diffusion breaks only where the widths on that side differ, judged per side, so a copy without its pMOS leaves the nMOS row whole. A gate beside the end of one side's diffusion then stands 0.55 um from the next gate. The laygo2 template `stage` of `tech/templates.py` draws a row at given gate positions with its diffusion, gates, licons and li1 islands, and runs the islands of supply nodes to their rails. The generator `cells/abr_fa_cmc.py` reads as a floorplan of rows and the joins between their nets.

### Floorplan

The sum stage stands in the upper half at the left of the cell. The first carry copy stands under it on the sum's own gate columns, and the remaining copies stand past it in groups. A group is two copies on the same gate columns, one in each half, whose gate lines run through the VPWR rail.

| Row | Half | Path (columns and gates) | Widths |
|---|---|---|---|
| sum | upper | z, COUT_N, SUM_N, CIN, v, B, u, A, G, A, z, B, G, CIN, z | 0.42 um, one copy |
| first carry copy, under the sum | lower | G, B, x, A, G, A, y, B, COUT_N, CIN, x | one finger of each side, or of one side |
| groups, past the sum | both, on shared columns | G, A, y, B, COUT_N, CIN, x, A, G, B, x, every other group reversed | the other fingers, at most one of each side in each half |

A carry device wider than its row is split into equal fingers of at most 0.65 um (nMOS) and 1.0 um (pMOS), and each finger is a copy of the carry network with its own series node y. The finger is rounded up to the 5 nm grid, which adds less than 1 % of the width, and a rounding of 1 % or more is refused. nMOS and pMOS fingers are counted apart, and each half of a group must hold at least one of them, so that every gate line has a gate on both sides of the rail. The generator (`copies()`) tries the least finger counts and one more finger on either side, with a first copy that holds a finger of each side or gives one of them to the groups, and keeps the narrowest floorplan that fills both halves of every group (at (4.5, 9.5) the first copy gives its pMOS away, so the lower pMOS runs on through both groups). With one finger on each side that fits under the sum (K_C1 and K_C2 up to 1.5), the carry stands under the sum alone with its two contact rows in the lower channel, as in abr_fa_cmc_1.

x and xp are joined inside each half only. Each half holds whole carry networks, so the x nodes of the two halves switch together, and a jumper between them would carry no current. `cells/schematic.py` takes the finger plan (widths, and the half of each finger) from `copies()` and writes the devices by its own code, naming the upper half's nodes x_u and xp_u, so LVS holds the drawing to the plan.

### Nets

Each channel of the groups takes one row of poly contacts at y = 1.16 um above its VGND rail (4.28 um in the upper half), which licon.9 and psdm.5a allow beside a 1.0 um pMOS. A contact's li1 reaches 0.08 um past its licon along x only, so it keeps 0.17 um from the li1 islands of the contact columns above and below. Pads of one net on the two sides of a boundary between groups become one pad between their lines, and an A pad of that kind keeps a licon on each line, so that the upper gates on those lines stay within 4.0 um of poly from a contact.

| Net | Gates contacted | Joined on | Pin |
|---|---|---|---|
| A | the sum's A bridge and every A gate of the groups, in the lower channel | met1 at y = 0.85 um | li1 on the x tracks 0.23 and 0.69 um under the sum, from y = 0.765 to 1.955 um |
| B | the sum's B gates in the upper channel, the first B line under the sum also in the lower channel, the B gate next to COUT_N in the upper channel, and the B gate at a copy's end in both channels | the sum's li1 strap at y = 3.825 um; met1 at y = 1.53 um in the lower half, from the first B line under the sum to the copies' ends, and at 3.91 um in the upper half | the sum's strap, widened to the track at 3.91 um |
| CIN | every CIN gate, in the upper channel | the sum's li1 strap at y = 4.28 um; met1 at y = 4.59 um | the sum's strap, widened to the track at 4.25 um |
| COUT_N | the sum's COUT_N gate, in the upper channel at x = 0.29 um, left of its line | li1 across each channel where a copy has an nMOS; met1 at y = 1.87 um (lower) and 3.57 um (upper); the jumper | li1 along the lower channel from the first copy's join to the jumper |
| SUM_N | | li1 across the upper channel | the column on the x track 0.69 um |
| x, xp | | met1 at y = 0.51 and 2.21 um from each half's outer rail (4.93 and 3.23 um in the upper half) | |
| z, zp | | met1 at y = 4.93 and 3.23 um | |

A gate beside COUT_N carries its pad in the upper channel. Where the upper copy of a group has an nMOS, its COUT_N crosses the upper channel on li1 between those pads, and the gate pitch across COUT_N grows from 0.49 to 0.83 um so that each pad keeps 0.17 um of li1 from the join. Every other pitch of a group is 0.42 or 0.43 um, and 0.43 um across a boundary between groups (0.55 um where one side's diffusion ends there).

COUT_N crosses the VPWR rail on a poly jumper in the diffusion gap between the sum stage and the first group, contacted in both channels. Each cell past the compact floorplan has one jumper. Its poly is 0.15 um wide and 2.95 um long between its licons, 19.7 squares of 48.2 ohm, and its two poly contacts take 152 ohm each (the sheet and contact resistances of the kit's Magic extraction, kept in `tech/sky130.yaml`), so the jumper is about 1.25 kohm (`jumper_resistance()`). Magic's resistive extraction of (2, 2), (4.5, 9.5) and (10, 10) gives it as one resistor of 1.31 kohm, and `tests/test_cmc.py` holds the extraction of (2, 2) within 10 % of the hand figure. The upper copies drive COUT_N through it.

| K | Floorplan | Sites | Groups | Upper copies (nMOS, pMOS) | Jumpers |
|---|---|---|---|---|---|
| (1, 1) | compact | 8 | 0 | 0, 0 | 0 |
| (2, 2) | groups | 14 | 1 | 0, 1 | 1 |
| (4.5, 9.5) | groups | 19 | 2 | 0, 2 | 1 |
| (10, 1) | groups | 26 | 3 | 3, 0 | 1 |
| (10, 10) | groups | 26 | 3 | 3, 3 | 1 |

Over the grid the cell is 8 sites wide at the four compact points and 14 to 27 sites from there on (61 points at 14, 39 at 15, 48 at 19, 57 at 20, 57 at 21, 93 at 26 and 2 at 27), against 14 to 42 sites of the chain floorplan before it. Every half wires its copy of a group, so no point needs a wider floorplan than its groups.

abr_fa_cmc_1 keeps the compact floorplan, and its GDS is unchanged by the groups (every layer compared by XOR). Only its LEF was written again, with `-pinonly`. The carry bench and its other views stand as they were.

### Pins

The LEF is written with Magic's `lef write -pinonly -toplayer` (`tech/write_lef.tcl`), so a pin is exactly its labelled li1 rectangle and the rest of its net is an obstruction. Magic 8.3.629 keeps one label for each net, and writes its rectangle as the pin even where no li1 lies under it, so each label covers its own net's li1 only.

The pin rule is checked on the LEF by `python -m abrisk.pins`, which reads the abstract as the router does. Every OBS shape is an obstruction, the li1 and met1 of the pin's own net outside its label included, and so are the shapes of the other pins, rails included. Every signal pin must be on li1 alone and cover an li1 track where an mcon fits clear of the obstructions. The mcon must keep 0.17 um from every li1 obstruction, and the met1 around it (0.23 x 0.29 um either way) must keep 0.14 um from every met1 obstruction. Each signal pin must also hold two access points. An access point is a crossing of the hd tracks (x = 0.23 + 0.46 k um, y = 0.17 + 0.34 k um) at which a whole mcon lies on the pin's li1 with the same two clearances. The command prints the access points of every signal pin and counts the horizontal met1 tracks (y = 0.17 + 0.34 k um) that cross the cell clear of its met1. A LEF that cannot be read or is not text is reported in one line and breaks the rule. A LEF that holds only a SITE, such as `lef/abr_site.lef`, is accepted and reported as holding no pin to check, while a LEF that lacks a macro named with `--macro` breaks the rule.

| K | A | B | CIN | COUT_N | SUM_N | Free horizontal met1 tracks (y in um) |
|---|---|---|---|---|---|---|
| (1, 1) | (2.07, 1.19), (2.53, 1.19) | x = 1.61, 2.07, 2.53 at 3.91 | x = 1.61 to 2.99 at 4.25 (four) | x = 0.69 to 2.53 at 1.53 (five) | (0.69, 3.91), (0.69, 4.25) | 8: 0.85, 1.19, 1.53, 1.87, 3.57, 3.91, 4.25, 4.59 |
| (2, 2) | x = 0.23, 0.69 at 1.53 and 1.87 (four) | x = 1.61, 2.07, 2.53 at 3.91 | x = 1.61, 2.07, 2.53 at 4.25 | (2.53, 1.19), (3.45, 1.19) | (0.69, 3.91), (0.69, 4.25) | 1: 2.21 |
| (4.5, 9.5), (10, 1), (10, 10) | the same | the same | the same | the same | the same | none |

The counts were printed by `python -m abrisk.pins` on the abstracts of `make figures` (commit "Mirror adder: an A bridge keeps a licon on each of its lines, so that an upper gate stays within the shared columns' poly run at every finger width"). CIN of abr_fa_cmc_1 has one point fewer than before `-pinonly`, because its crossing at (1.15, 4.25) um touches the li1 of its own net below the label. The groups take every met1 track of both halves: x, A, B, COUT_N and xp in the lower half, and x, CIN, B, COUT_N and xp in the upper half. The (2, 2) point keeps the track at 2.21 um only because its lower half has no carry pMOS. The dense block (Blocks, below) places four (4.5, 9.5) cells in a row and routes every pin of them with no pin-access error.

### Drivers' pins

The drivers' pins lie in the channel of their stage (`cells/stages.py`). The input's li1 pad runs over the tracks x = 0.23 and 0.69 um on either side of its poly contact, and the li1 of the channel reaches y = 1.275 um, so a whole mcon fits on the met1 track y = 1.19 um (4.25 um in the upper half of abr_clkbuf_8). Straight across the channel, the first drain column would stand 60 nm from that pad. Its nMOS and pMOS contacts are therefore joined by an li1 detour that starts 0.17 um right of the pad and ends 0.17 um short of the next source column, or on the cell's last track where there is none (x = 1.15 um in abr_inv_1). The devices, their sizes and the cell widths are unchanged.

| Cell | Pin | Access points | Crossings (x, y in um) |
|---|---|---|---|
| abr_inv_1 | A | 2 | (0.23, 1.19), (0.69, 1.19) |
| abr_inv_1 | Y | 1 | (1.15, 1.19) |
| abr_inv_4 | A | 2 | (0.23, 1.19), (0.69, 1.19) |
| abr_inv_4 | Y | 0 |  |
| abr_clkbuf_8 | A | 2 | (0.23, 4.25), (0.69, 4.25) |
| abr_clkbuf_8 | X | 0 |  |

The output of abr_inv_4 and abr_clkbuf_8 is labelled on its bar in the channel. Every crossing on the bar then stands 60 nm from a drain column of the same net, which runs on above and below the label as an obstruction. abr_inv_1 labels its detour column, which holds the bar, and keeps the crossing at y = 1.19 um only, since its drain contacts stand 0.12 um beside the crossings at 0.85 and 1.53 um. No single rectangle of the drawn li1 gives a driver output two access points, so the drivers break the pin rule until their output li1 is redrawn, and their pin tests are listed misses. The router reads these abstracts more loosely than the pin rule. The driver block built with them (`make block NPROC=2`) still found an access point for every pin (`#stdCellPinNoAp = 0`), reached the drivers' outputs through the same mcons as before, one of them at (1.15, 0.85) um on the Y of abr_inv_1, and ended detailed routing with no violation.

Each driver leaves 12 of its 16 horizontal met1 tracks free, every track but the four at the rails (y = 0.17, 2.55, 2.89 and 5.27 um). The counts with `-pinonly` were printed by `python -m abrisk.pins lef/*.lef` on commit "LEF written with lef write -pinonly, so a pin is its labelled li1 and the rest of its net is an obstruction; abr_inv_1 labels its output on the detour column; abstracts made again; the -pinonly abstract of abr_fa_cmc_1 as a case (CIN 4); the drivers' pin tests listed misses; README", and the counts before it are in `runs/pins_history.md`.


### Layout figures

`python -m abrisk.layout_figures` measures a cell's GDS. The area is that of the prBoundary (235/4, or 236/0 with `--boundary outline` for the kit's cells), and the gate width is summed over the gates (poly over diffusion), measured across the channel. A gate's poly run is the distance along the merged poly from the edge of the nearest poly contact (licon on poly, off diffusion) to the far edge of its channel, and the cell's figure is the longest. The run is found on a 5 nm raster in steps along the axes and the diagonals, so a straight run is exact and a run at an angle comes out up to 8 % long. A gate with no contact on its poly is an error. The architecture limits the run to 2.7 um (`poly_run_max`), and to 4.0 um in a column shared by both halves (`shared_run_max`, a poly line with gates on both sides of the VPWR rail). `--fail-past-limit` makes the command fail on a gate past its limit.

`make figures FIGURES=runs/layout_figures_dense.md` builds (1, 1), (2, 2), (4.5, 9.5), (10, 1) and (10, 10) in `build/figures/` and writes their figures beside those of the kit's full adders. `runs/layout_figures_dense.md` holds the layouts of commit "Mirror adder: an A bridge keeps a licon on each of its lines, so that an upper gate stays within the shared columns' poly run at every finger width". `runs/layout_figures_after.md` holds the chain floorplan before it, with every carry copy in the lower half (commit "Comments of the mirror adder generator and its tests reworded as labels, with the hazards in plain sentences."), and `runs/layout_figures_before.md` the first stage rows.

| Cell | Area (um2), chain / dense | Gate width per um2, chain / dense | Longest poly run (um), chain / dense | Gates past their limit, dense |
|---|---|---|---|---|
| abr_fa_cmc_1 | 20.02 / 20.02 | 0.504 / 0.504 | 3.785 / 3.785 (shared column) | 1, the sum's COUT_N gate at 3.360 um |
| K = (2, 2) | 47.55 / 35.03 | 0.300 / 0.408 | 4.230 / 3.948 (shared column) | 0 |
| K = (4.5, 9.5) | 70.07 / 47.55 | 0.504 / 0.743 | 4.527 / 3.948 (shared column) | 0 |
| K = (10, 1) | 105.10 / 65.06 | 0.276 / 0.445 | 4.497 / 3.948 (shared column) | 0 |
| K = (10, 10) | 105.10 / 65.06 | 0.456 / 0.736 | 4.497 / 3.948 (shared column) | 0 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 0.668 | 1.995 | 0 |
| sky130_fd_sc_hd__fa_2 | 22.52 | 0.855 | 1.974 | 0 |
| sky130_fd_sc_hd__fa_4 | 27.53 | 0.940 | 1.974 | 0 |

The area targets hold: 35.03 um2 at (2, 2) against 36, 47.55 at (4.5, 9.5) against 50 and 65.06 at (10, 10) against 70, with (10, 1) at the same 65.06 and abr_fa_cmc_1 at 8 sites. Two targets hold only in part.

- Gate width per um2 reaches 0.6 at 118 of the 169 points with both factors at 4 or more, and 0.4 at 111 of the other 114 points with K_C1 + K_C2 >= 8. The 51 and 3 points below are nMOS-heavy (K_C1 from 5 with K_C2 from 4 to 7.5, and (8, 1), (8, 1.5) and (8.5, 1)). The nMOS band holds 0.65 um against 1.0 um of pMOS, so these points have more nMOS fingers than pMOS. The extra nMOS fingers stand in upper copies, whose COUT_N joins widen their groups, and the worst point is (8, 4) at 0.478.
- Every gate lies within its limit except at the four compact points (K_C1 and K_C2 up to 1.5), where the sum's COUT_N gate is contacted in the lower channel, 3.36 um along poly from its far gate. A contact in the upper channel would need a jumper for COUT_N through the rail, and no diffusion gap for one fits in 8 sites.

Both stay open in `signoff/pending` with their tests as listed misses.

### Grid

`make grid` writes every point of the 19 x 19 grid of K_C1 and K_C2 with its schematic and LEF into `build/grid/`, runs the pin rule over all 361 LEF files (`build/grid/pins.txt`), prints the figures of every point and signs them off in a configuration of its own (`signoff run build/grid/grid.toml --only drc,lvs,lef`). A point's figures line gives its area, gate width per um2, longest poly run, the gates past their limit, and the access points of each pin, and the lines are kept in `build/grid/figures.txt`. The pin rule and the figures do not hold up the sign-off. The target fails at its end when a point breaks the pin rule or cannot be measured, and with `POLY_RUN=fail` also when a point has a gate past its limit. `GRID_POINTS="2,2 10,10"` limits it to the points given, and `make grid-check`, part of `make test`, runs it on the five table points in about a minute on two cores. On commit "Mirror adder: an A bridge keeps a licon on each of its lines, so that an upper gate stays within the shared columns' poly run at every finger width", `make grid` passed drc (361 of 361 items), lvs (722 of 722) and lef (1083 of 1083), the pin rule held at every point, and 4 of the 361 points have a gate past its limit, the four compact points of Layout figures above. It took 22 min 28 s on two cores (`taskset -c 0,1 make grid NPROC=2`), beside a sweep on the other six. The chain floorplan before it passed the same items in 4 min 57 s on eight cores, with gates past 2.7 um at every point.

## Characterisation

`make lib` extracts each drawn cell with `signoff extract signoff/abr.toml CELL` and characterises the netlist that it writes (`build/extracted/CELL.spice`) with ngspice and the combined models of the PDK. The characteriser (`python -m abrisk.characterise`) writes one Liberty file for each corner into `build/lib/`, and `make views` copies the fresh LEF and Liberty over the committed ones and rewrites the `specify` blocks of the Verilog models from the tt Liberty (`cells/specify.py`, table entry [3][3], 0.1224745 ns and the fourth load).

| Corner | Process | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | `lib/abr__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 V | 100 C | `lib/abr__ss_100C_1v60.lib` |

Tables are 7 x 7. The input transition index is the kit's (0.01 to 1.5 ns). Each output's load index runs geometrically from 0.5 fF to the load at which its slew at ss, driven by the top input transition, reaches 1.5 ns, found from probe loads of 5, 20 and 80 fF before the tables are run: between two probes by a straight line, and past 80 fF along the straight line through the probes at 20 and 80 fF. Past 80 fF the line falls short, so at the top input transition the tables of abr_inv_4 and abr_clkbuf_8 in `lib/abr__ss_100C_1v60.lib` reach 1.68 and 1.82 ns at their max_capacitance, past the pins' max_transition of 1.5 ns (`make views` on commit "Drivers' pins on the hd track crossings"). Delays are taken at 50 %, slews from 20 % to 80 %, and the driver is a straight ramp. A delay is that of the slowest side state of its arc. The internal energy of an edge is the energy drawn from VPWR and VPB less leakage, less the load's CV^2 on a rising output, which is the only edge on which the cell's own supplies charge the load. Leakage is given for every input state, and the pin capacitance is the charge over each swing at 53 ps and the lightest load.

The characteriser, the FO4 and carry benches, the ring oscillation check and the sweep share one simulation layer, `abrisk/spice.py`: the corner reader, the reader of the netlists that `signoff extract` writes, the deck header and the ngspice runner, which fails on a fatal line, a non-zero exit or a missing or non-finite result. Both Liberty files rebuilt on the layer are byte-identical to the committed ones, and the FO4 and carry tables are unchanged. KLU was slower on a characterisation deck (280 and 232 s without it, 289 and 251 s with it) and no faster on the carry decks, so those run without it. On the sweep's deck of the K = 1 point it took 47.6 s against 48.8 s without it, with the same figures, so the sweep, the ring benches and the oscillation check use it. One ngspice process runs for each cell, input pin and corner, with one thread. It loads the models once and steps through its points with `alter` on the input's PWL source, the side inputs and the loads, without `reset`, which would cost about 0.7 s a point on abr_fa_cmc_1. The largest time step follows the expected output edge (a twentieth of it, from 1 ps to 20 ps), because the input ramp's corners are breakpoints anyway. Each output's table is run at its own load index, with every output of the cell carrying the same load, and the internal energy of an edge on which several outputs switch is shared evenly among them. abr_fa_cmc_1 switches SUM_N through gates that COUT_N drives, so its SUM_N delay also grows with the load on COUT_N. Its SUM_N tables hold only with COUT_N loaded like SUM_N. They are optimistic when COUT_N carries more load than SUM_N, as in a ripple-carry adder where COUT_N drives the next CIN, and pessimistic when it carries less. Processes run side by side, one for each core. A failed measurement, an ngspice error or a missing value stops the run before any Liberty file is written.

| Run | Two cores (`taskset -c 0,1`) |
|---|---|
| Release 1 cells (abr_inv_1, abr_inv_4, abr_clkbuf_8, abr_fa_cmc_1) at both corners, with the ss load probe | 9 min 13 s |

This was measured with `python -m abrisk.characterise abr_inv_1 abr_inv_4 abr_clkbuf_8 abr_fa_cmc_1 --jobs 2` on commit "abr_fa_cmc_1, the mirror adder with inverted outputs", against the plan's budget of 10 minutes. abr_fa_cmc_1 takes most of it: 1,764 of the 2,058 points are its own, in six processes of 294 points, and the three drivers take 49 points in each of their six processes. Its load indices end at 13.9 fF (COUT_N) and 8.92 fF (SUM_N).

The Liberty is characterised on Magic's capacitance-only netlist, which is optimistic beside the resistive netlist that every figure set beside silicon uses. `make optimism` runs `python -m abrisk.optimism`, which takes one arc of each cell from the tt Liberty and simulates it again with the characteriser's own deck on both netlists, in one ngspice process for each cell and extraction. The input transition is 0.1224745 ns, the index entry of the `specify` blocks, and the load is four times the Liberty capacitance of the arc's input. The Liberty's figure is its entry in that row, linear in load between the two index loads around it. Each edge is that of the slowest side state, as in the Liberty (A=0, B=1 for the rise of COUT_N and A=1, B=0 for its fall). Four CIN inputs (14.93 fF) lie past the load index and max_capacitance of COUT_N (13.98 fF), so the adder's arc is taken at that top load, which is 3.75 times its CIN capacitance. The command writes no table when the c simulation leaves the Liberty by more than 5 % or 2 ps, because that Liberty was then made on other layouts, so `make views` must follow a layout change before `make optimism`.

| Cell (tt_025C_1v80) | Arc | Load (fF) | Output edge | Liberty (ps) | c (ps) | rc (ps) | rc / Liberty |
|---|---|---|---|---|---|---|---|
| abr_inv_1 | A to Y | 5.68 | rise | 179.3 | 179.7 | 189.1 | 1.055 |
| abr_inv_1 | A to Y | 5.68 | fall | 79.9 | 81.3 | 84.9 | 1.062 |
| abr_inv_4 | A to Y | 20.50 | rise | 165.9 | 166.1 | 183.8 | 1.108 |
| abr_inv_4 | A to Y | 20.50 | fall | 75.0 | 76.5 | 83.8 | 1.117 |
| abr_clkbuf_8 | A to X | 23.92 | rise | 139.2 | 139.3 | 173.4 | 1.246 |
| abr_clkbuf_8 | A to X | 23.92 | fall | 155.4 | 155.6 | 186.2 | 1.198 |
| abr_fa_cmc_1 | CIN to COUT_N | 13.98 | rise | 724.9 | 725.7 | 784.4 | 1.082 |
| abr_fa_cmc_1 | CIN to COUT_N | 13.98 | fall | 200.9 | 201.6 | 221.5 | 1.102 |

These delays come from `runs/liberty_optimism_tt.md`, made by `make optimism` on commit "One list of extractions in the simulation layer, read by the energy check and the optimism table", whose drivers have their pins on the track crossings, and which also gives the output transitions. On the resistive netlist the delays are 6 % longer than the Liberty's for abr_inv_1, 11 to 12 % for abr_inv_4, 8 to 10 % for abr_fa_cmc_1 and 20 to 25 % for abr_clkbuf_8, and the transitions 3 to 39 % longer. abr_clkbuf_8 loses most because its first stage reaches the gates of its output stage through a poly riser under the VPWR rail.

## FO4 delay and switching energy

`make fo4` runs `python -m abrisk.fo4`, which drives each extracted inverter from a copy of itself and loads it with four copies. The switching energy is the energy through every terminal of the device under test over one rise and one fall, divided by two. Each table names its corner and extraction in its first line. The resistive tables, `runs/fo4_tt.txt` and `runs/fo4_ss.txt`, are the reference of the energy-delay study: the abr_inv_1 figures of a corner are its D_ref and E_ref there. The capacitance-only tables of the same run (`runs/fo4_tt_c.txt`, `runs/fo4_ss_c.txt`) give the change. The kit cells are extracted as cells of their own in `signoff/resistive.toml` (finding 25).

| Cell | Corner | FO4 delay, c (ps) | FO4 delay, rc (ps) | Change | Switching energy, c (fJ) | Switching energy, rc (fJ) |
|---|---|---|---|---|---|---|
| abr_inv_1 | tt_025C_1v80 | 116.4 | 126.3 | +8.5 % | 11.21 | 11.23 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 96.9 | 104.6 | +7.9 % | 19.29 | 19.33 |
| abr_inv_1 | ss_100C_1v60 | 197.3 | 209.2 | +6.0 % | 8.71 | 8.72 |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | 144.9 | 153.9 | +6.2 % | 15.14 | 15.16 |
| abr_inv_4 | tt_025C_1v80 | 103.9 | 122.0 | +17.4 % | 39.84 | 40.02 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | 92.7 | 110.2 | +18.9 % | 74.33 | 74.55 |
| abr_clkbuf_8 | tt_025C_1v80 | 113.4 | 152.2 | +34.2 % | 91.74 | 91.00 |
| sky130_fd_sc_hd__clkbuf_8 | tt_025C_1v80 | 127.7 | 146.5 | +14.7 % | 74.61 | 74.44 |

The tables were made by `make fo4` on the sources of commit "One list of extractions in the simulation layer, read by the energy check and the optimism table", whose drivers have their pins on the track crossings (Mirror adder). The drivers are each loaded by four copies of themselves (`runs/fo4_drivers_tt.txt` and `runs/fo4_drivers_tt_c.txt`), and for the buffers the rise and fall in the tables name the output edge. On the resistive netlist abr_inv_1 is 21 % slower at FO4 than the kit inverter, whose devices are 0.65 um and 1.0 um wide, and it switches 42 % less energy. abr_inv_4 has about half the input capacitance of the kit inv_4 (5.12 against 9.60 fF), so its FO4 load is half as large too. abr_clkbuf_8 keeps its rise and fall within 5 % of each other (155.4 and 148.9 ps), and it loses 34 % to the wiring resistance, against 15 % for the kit clkbuf_8, which leaves it 4 % slower than the kit cell where it is 11 % faster on the capacitance-only netlist.

## Carry stage

`make carry` runs `python -m abrisk.carry`, one stage of a carry ring: the device under test has A = 1 and B = 0, takes CIN from the carry output of a copy of itself and drives the CIN of another copy, with the sum outputs open. The energy is drawn through every terminal of the device under test over one rise and one fall of its carry output, divided by two.

The bench runs once on each extraction. `--extraction c` reads `build/extracted` and writes `runs/carry_tt.txt`, and `--extraction rc` reads the resistive netlists that `make extract-rc` writes into `build/extracted_rc` and writes `runs/carry_tt_rc.txt`. Each table names its extraction in its first line and in a column. The bench refuses a netlist of the other extraction (one without resistors on "rc", one with resistors on "c") and a table that would set cells of two extractions beside each other. The resistive extraction splits a net into pieces (NET__*), and the hand estimate sums the charge of a net over its pieces, so it counts the same nets on both extractions.

| Cell (tt_025C_1v80) | Extraction | Carry output | Carry rise (ps) | Carry fall (ps) | Mean (ps) | Energy per carry transition (fJ) |
|---|---|---|---|---|---|---|
| abr_fa_cmc_1 | rc | COUT_N | 346.8 | 213.4 | 280.1 | 16.55 |
| sky130_fd_sc_hd__fa_1 | rc | COUT | 214.9 | 412.7 | 313.8 | 34.80 |
| abr_fa_cmc_1 | c | COUT_N | 314.5 | 192.3 | 253.4 | 16.48 |
| sky130_fd_sc_hd__fa_1 | c | COUT | 193.9 | 379.1 | 286.5 | 34.72 |

The rc rows come from `runs/carry_tt_rc.txt` and the c rows from `runs/carry_tt.txt`, both made by `make carry` on commit "Second sign-off configuration: the three rings on the resistive extraction in signoff/structures.toml, run by make structures; CI keeps ring_cmc31 on c; ring figures and the carry bench name their extraction, and the ring table and ring-delay ratio refuse a mixed pair". The first line of each table gives the command that made it. On the resistive extraction, abr_fa_cmc_1's carry stage is 10.7 % faster than the kit fa_1's and draws 48 % of its energy, because it has no output inverter and its devices are at W_min. The capacitance-only netlist shortens the mean carry delay by 9.5 % for abr_fa_cmc_1 and 8.7 % for fa_1, and moves the energy by less than 0.5 %. On "c", the energy of each cell agrees with C_sw VDD^2 / 2 of its switched capacitance within 11 % (`tests/test_carry.py`).

## Blocks

Every placed and routed structure runs through OpenROAD-flow-scripts with a `config.mk` of its own under `flow/NAME/`, on the sky130hd platform with the library's LEF, GDS and Liberty added and `ADDITIONAL_SITES = abr_dbl`. Its structural Verilog and its placement script are generated by `python -m abrisk.structures NAME` from the description of the structure in `abrisk/structures.py`, into `build/flow/NAME/src/`. `make block` runs the flow for the driver block from a clean folder, and the signoff configuration's `[routed]` names its final database and GDS.

The placement script runs at the flow's tap step. It places the stages of the structure in order on the R0 abr_dbl rows, each followed by a slot one site wide. A slot holds the kit tap in both hd rows where the next stage's far edge would otherwise lie more than 14 um from the last tap, and fill_1 otherwise, so every stage has the same neighbours. Every stage row starts with a tap slot, and stages that would pass the row's length continue on the next R0 abr_dbl row. The platform's `tapcell -distance 14` then fills the rest of the core. The pins are placed in the same step, because global placement of a block with a handful of movable cells diverges without them.

The driver block (`drivers`) takes its input through a kit buf_2, then abr_inv_1, a kit inv_2, abr_inv_4, a kit inv_1, abr_clkbuf_8 and a kit buf_4 to its output, in a 60 x 60 um die. abr_fa_cmc_1 adds the outputs of abr_inv_1, abr_inv_4 and abr_clkbuf_8, and kit inverters drive its two outputs to the ports `carry` and `total`. The abr_ cells are the stages, and the kit cells are placed by the flow in the hd rows around them.

![placement of the driver block](doc/drivers_placement.png)

The picture is made by `make picture` from the placed database (`3_place.odb`) of the block with the stage-row mirror adder (commit "Mirror adder on laygo2 stage rows, with li1 pins on the hd grid at every K"). `signoff run signoff/abr.toml` passes the routed item on that block: it uses every row cell as now drawn, KLayout's and Magic's DRC find no violation, LVS matches 82 devices, and the router reaches all five pins of abr_fa_cmc_1 on li1.

| Run | Two cores (`taskset -c 0,1 make block`) |
|---|---|
| driver block, synthesis to final GDS | 87 s |

The time was measured on commit "Routed driver block on abr_dbl and hd rows, with the stage placement script".

Two settings work around OpenROAD 26Q2. Its pdngen takes the followpin pitch from the abr_dbl rows and puts VDD on every second VGND rail, so `flow/pdn_rows_off.tcl` and `flow/pdn_rows_on.tcl` take the abr_dbl rows out while the power grid is built and lay them again after it. Global placement of the small driver block diverges at a target density of 0.5 or more, so the block uses 0.3 with timing- and routability-driven placement off.

The dense block (`dense`) is a four-bit ripple-carry adder of abr_fa_cmc_k4p5_k9p5, the densest point of the mirror adder's layout figures (35.33 um of gate in 47.55 um2, 19 sites, no free horizontal met1 track). The adder's outputs are inverted, so bits 1 and 3 take A and B through kit inv_1 cells and give a true sum and carry, which kit buf_1 cells drive to the ports, and kit inv_1 cells drive the inverted sums of bits 0 and 2. The four adders are the stages, on one abr_dbl row in the driver block's 60 x 60 um die, and every pin of each is routed. A test holds the description to A + B + CIN over all 512 input states.

`make block BLOCK=dense` builds the point's views in `build/dense/` from sources before the flow runs: the GDS with `cells/abr_fa_cmc.py --k-c1 4.5 --k-c2 9.5`, the schematic with `cells/schematic.py`, the LEF with `tech/write_lef.tcl`, the extraction with `signoff extract flow/dense/cell.toml` and a tt Liberty with `python -m abrisk.characterise --lef build/dense/lef`. None of these views is committed, and neither CI nor `make test` builds the block. Its config.mk leaves the described netlist alone as the rings' does, but marks only the nets do-not-touch, because global_connect skips a do-not-touch instance and would leave its supply pins unconnected. The final netlist equals the description.

On commit "Dense block keeps its nets untouched but not its instances, so global_connect joins their supply pins; a note on the point's Liberty sharing the library's name", `taskset -c 0,1 make block BLOCK=dense NPROC=2` routed it from empty folders in 38 min 13 s, 36 min 7 s of them the tt characterisation of the point. Every pin of the four adders found an access point (`#stdCellPinNoAp` 0 of 38), with no pin access error, no antenna violation and no detailed-routing violation at the end. The router reached CIN at (1.15, 4.25) um and one COUT_N at (2.99, 1.19) um, two crossings that the pin rule leaves out because they stand within 0.17 um of the pin's own li1 outside its label, so there the pin rule is stricter than the router. The crossings that the router used, pin by pin, are in `runs/dense_block.md`.

## Rings

Each ring of Release 1 is described once in `abrisk/structures.py`. Its Verilog netlist, its schematic and its placement script are generated from that description by `python -m abrisk.structures RING`, and the schematic is never made from the layout. Every ring drives the same observation chain from the CIN node of its first stage (net c1): abr_inv_1, abr_inv_4 and abr_clkbuf_8 to the port `out`.

| Ring | Stages | Ties | Inverting elements in the loop |
|---|---|---|---|
| ring_cmc31 | 31 abr_fa_cmc_1, CIN from the previous COUT_N | A = 1, B = 0 from one sky130_fd_sc_hd__conb_1 | 31 |
| ring_kitfa31 | 31 sky130_fd_sc_hd__fa_1 and one sky130_fd_sc_hd__clkinv_1 that closes the loop | A = 1, B = 0 from one conb_1 | 1 |
| ring_kitinv31 | 31 sky130_fd_sc_hd__clkinv_1 | none | 31 |

`tests/test_structures.py` counts the inverting elements of each loop from the cells' functions (the library's own, and the kit's from its tt Liberty) and the tie levels, and refuses an even count, a stage whose output the ties hold still, and an unknown cell.

`make rings` routes each ring as a block of its own in `build/flow/RING/`, with `flow/rings/config.mk` on a 100 x 54.4 um die. The placement script puts the tie cell, the stages, the closing inverter and the observation chain in that order on the R0 abr_dbl rows, each followed by a one-site slot, and single-height kit stages sit in the lower hd row of their abr_dbl row. The flow must leave the described netlist alone, so the configuration sets SKIP_REPAIR_TIE_FANOUT, DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR and SKIP_CTS_REPAIR_TIMING, turns timing-driven placement and buffer removal off, and marks every instance and net dont-touch before the floorplan (`flow/rings/dont_touch.tcl`). Fill uses the kit's fill cells, which hold no devices. `tests/test_structures.py` holds each final netlist (`6_final.v`) equal to its description. The flow writes port shapes on the pin datatype only, so `flow/pin_shapes.py` copies them onto the drawing layers before the GDS goes to signoff.

Two configurations sign the rings off. In both, each ring is a `[[cell]]` (row = false) with drc, lvs and pex, and a bench of its own, `benches/RING.sp`, run on its extracted netlist at tt and ss.

| Configuration | Rings | Parasitics | Run by | Use |
|---|---|---|---|---|
| `signoff/abr.toml` | ring_cmc31, with the faults even_ring and tied_ab | "c" | CI (`make signoff`) | regression of the oscillation and of the faults |
| `signoff/structures.toml` | ring_cmc31, ring_kitfa31 and ring_kitinv31 | "rc" | `make structures` | every ring figure that is set beside another or beside silicon |

CI signs off ring_cmc31 alone, and routes the other two rings only for the test that holds each final netlist equal to its description. Its figures on the capacitance-only netlist are set beside no other figure, because that netlist is optimistic and the kit rings are not run on it. `make structures` routes the three rings, runs `signoff run signoff/structures.toml` whole and writes `runs/structures.md` from its report with `python -m abrisk.rings`. The extraction of a ring is flat, so the kit cells inside it take the resistance of their wiring too (8,923 resistors in ring_kitfa31). `signoff/structures.toml` lists no library, so the schematic of each ring is given with the subcircuits of the library cells that it uses.

The bench starts the ring with `.ic` on c1, lets it settle for two periods and measures periods 3 to 6, with a largest step of 30 ps and KLU. The transient's length is a count of expected periods scaled by the corner parameter `ring_span`, which the limits file of each configuration sets. The rings run about 10 % slower on the resistive netlist, so the windows of `signoff/structures.toml` are longer.

| Corner | `ring_span`, "c" (`signoff/abr.limits.toml`) | `ring_span`, "rc" (`signoff/structures.limits.toml`) |
|---|---|---|
| tt_025C_1v80 | 1.0 | 1.15 |
| ss_100C_1v60 | 2.0 | 2.1 |

| Figure | Definition |
|---|---|
| freq_mhz | 4 over the time from the 3rd to the 7th rise of c1 through VDD / 2 |
| stage_ps | (1 / (2 f) - t_other) / 31, where t_other is the mean delay of the other inverting elements of the loop in the same run (the closing clkinv_1 of ring_kitfa31, none in the others) |
| swing_pct | highest less lowest voltage of c1 over periods 3 to 6, as a share of VDD |
| spread_pct | the larger spread of the four high halves and of the four low halves over periods 3 to 6, each against its own mean |
| energy_fj | supply energy over periods 3 to 6 divided by 4 x 2 x 31 stage transitions |

The high and low halves are compared apart because the kit fa_1 ring has unequal rising and falling stage delays, so its duty cycle is far from half. The energy includes the observation chain, which every ring drives from the same node, so every ring's figure carries the same energy per period of the chain. The binding rows are the swing (at least 90 % of VDD) and the spread (at most 1 %) at both corners.

The figures below come from `runs/structures.md`, which `make structures` wrote from `signoff run signoff/structures.toml` on commit "Run histories and timing tables from the README to runs/sweep_cmc_history.md and runs/ci_times.md", whose drivers have their pins on the track crossings, with "rc" parasitics.

| Ring | Corner | Frequency (MHz) | Stage delay (ps) | Energy per stage transition (fJ) |
|---|---|---|---|---|
| ring_cmc31 | tt_025C_1v80 | 44.4 | 363.36 | 22.87 |
| ring_cmc31 | ss_100C_1v60 | 25.6 | 630.56 | 18.04 |
| ring_kitfa31 | tt_025C_1v80 | 41.3 | 384.12 | 46.58 |
| ring_kitfa31 | ss_100C_1v60 | 25.0 | 635.71 | 36.89 |
| ring_kitinv31 | tt_025C_1v80 | 293.4 | 54.97 | 12.28 |
| ring_kitinv31 | ss_100C_1v60 | 187.4 | 86.05 | 9.74 |

| Corner | ring_cmc31 over ring_kitfa31: frequency | stage delay | energy per stage transition |
|---|---|---|---|
| tt_025C_1v80 | 1.074 | 0.946 | 0.491 |
| ss_100C_1v60 | 1.023 | 0.992 | 0.489 |

The mirror adder's ring runs 7.4 % faster than the kit fa_1 ring at tt and 2.3 % faster at ss, and draws half the energy per stage transition. The stage delay of ring_cmc31 at tt is 1.297 times the mean carry delay of abr_fa_cmc_1 in the carry bench on the same extraction (280.1 ps), which is case 1 below. The 7th rise of c1 comes at 87.5 % of the window or earlier (ring_cmc31 at tt), so every window holds periods 3 to 6. Every swing is at least 102 % of VDD, and every spread at most 0.09 %.

ring_cmc31 on CI's capacitance-only netlist gave the figures below in the `signoff run signoff/abr.toml` of a clean clone of commit "The capacitance-only CMC table of the chain floorplan kept as runs/sweep_cmc_tt_c.csv with its selections and fits, and the earlier sweep runs in runs/sweep_cmc_history.md", whose layouts are those of the resistive run. They are set beside the resistive ones here only to show the change of extraction.

| Corner | Parasitics | Frequency (MHz) | Stage delay (ps) | Energy per stage transition (fJ) |
|---|---|---|---|---|
| tt_025C_1v80 | c | 48.9 | 329.90 | 22.93 |
| tt_025C_1v80 | rc | 44.4 | 363.36 | 22.87 |
| ss_100C_1v60 | c | 27.3 | 591.07 | 18.04 |
| ss_100C_1v60 | rc | 25.6 | 630.56 | 18.04 |

On the resistive netlist the frequency of ring_cmc31 is 9.2 % lower at tt and 6.3 % lower at ss, and its energy per stage transition moves by less than 0.3 %.

The time of `make structures` is kept in `runs/ci_times.md`.

Case 1 of the second review asks how far the routed ring stage lies from the directly connected stage of the sweep. `make structures` divides the stage delay of ring_cmc31 at tt by the mean carry delay of abr_fa_cmc_1 in the carry bench on the same extraction (`runs/carry_tt_rc.txt`) and fails outside 1.0 to 1.5. A ring stage cannot be faster than the same stage driven and loaded directly, and the upper bound leaves room for the routed net between stages, about 1.1 fF on each carry net of about 10 fF, and for the routes over the cells. The bring-up will divide by this ratio.

Every ring figure carries its extraction. `python -m abrisk.rings` takes it from the resistor count that the pex item of each ring gives in the report, names it in a column of the table, and refuses with one line to divide ring_cmc31 by ring_kitfa31, or the ring stage by the carry bench, when the two figures come from different extractions. The carry bench names its extraction in the first line and a column of its table. `tests/test_rings.py` and `tests/test_carry.py` test the refusal in both orders.

The project's own oscillation check, `python -m abrisk.oscillation RING`, stitches the extracted cells of a ring from its description at tt, without routed wires, and fails on a swing under 90 % of VDD or on too few crossings of VDD / 2 for periods 3 to 6. Two deliberate faults, `[[fault]]` entries of `signoff/abr.toml`, must make it fail: `tests/faults/even_ring.patch` builds ring_cmc31 with 30 stages, and `tests/faults/tied_ab.patch` puts A and B of one stage on one net, which holds its carry still. `tests/test_oscillation.py` tests the measurement at the swing limit and on flat and garbled waveforms, and runs the check once on ring_cmc31.

## Sweep

`python -m abrisk.sweep` (`make sweep-cmc` for the whole grid) generates every chosen point of the CMC grid with the stage-row generator, extracts it with `signoff extract` and `parasitics = "rc"` on a configuration of the points' own (`build/sweep/cmc/grid.toml`), simulates it in its test circuit and writes the points table. The layouts, the extracted netlists, the decks and the cache all stay in the sweep's folder (`--folder`, `build/sweep/cmc` by default). Decks run side by side, one ngspice thread each (`--jobs`, the cores that the process may use by default), with a progress line as each deck ends and the largest points first.

Each point's raw measures (its crossings, its settled levels and the energies of each transition, as ngspice reports them) are cached in `FOLDER/points/CORNER/` with a digest of its extracted netlist, its deck (the model lines and the content of every model file they load, the options, the step and the measures) and its reference D_ref and E_ref. Every run generates and extracts every chosen point again, and a record whose digest differs is simulated again, so a changed generator, deck or reference never leaves old figures beside new areas. D, E, the ring delay and the static power are worked out from the raw measures on every run, so a change of that code takes effect on a cached folder without a simulation. A record is written whole or not at all. Ctrl-C stops a sweep with one line and exit code 130, and the next run goes on where it stopped. A point given twice to `--points` is counted and simulated once.

The first line of the points table names the command and its reference, with the reference's digest and extraction. `--compare` refuses a table whose reference differs from that of the corner it runs at, and it holds the area of each point to 0.01 um2 of the table's as well as d, e and ring_d to 1 %, because a changed area means that the table no longer describes the layout. Every option is checked before anything is simulated. The sweep refuses an empty path, an `--out` that cannot be created or that is the table given to `--compare`, a `--folder` that is a file, a table or FO4 reference that is not text, and `--jobs` below 1. `--out` is opened for append to prove that it can be written, so a table already there is kept until the sweep ends.

The test circuit follows section IV-A of the comparison paper. The device under test is driven on A, B and CIN by the carry outputs of three driver copies, each with A = 1 and B = 0 so that it follows an ideal source on its CIN, and a 0 V source between each driver and its pin measures the input energy. Its carry output drives the CIN of a load copy and its sum output the A of another. The mirror adder inverts its carry, so its pins see the inverted data, and its carry output follows maj of the data again.

The pattern (`abrisk/pattern.py`) walks the 56 directed transitions between the 8 input states once each, as an Eulerian circuit from 000 that is the same on every run. Each transition lasts 20 ns, with a 100 ps ramp on the ideal sources. Its first 15 ns are the energy window and the last 5 ns the rest, over which the new state's static power is taken. A point fails when its carry or any of its pins has not settled within 10 % of VDD at the end of a transition (a 3 ns step left a pin of K = (10, 1) at 1.27 V of 1.6 V at ss, because its driver copy charges a large input through one W_min pMOS stack).

| Figure | Definition |
|---|---|
| D | the largest, over the 32 carry-toggling transitions of Table 1, of the smallest 50 % to 50 % delay from an input that changed and crossed before the carry, to the carry |
| E | the energy into the supply (VPWR and VPB) and the three input pins of the device under test in the 15 ns window after each edge, less the new state's static power times the window, summed over the pattern and divided by 56 |
| static power | the mean net power into the same terminals over the rest of each step (15 to 20 ns after the edge), averaged over the 56 steps |
| ring delay | the mean of the two CIN transitions with A = 1 and B = 0 at the pins, the arc of a ring stage |
| d, e, ring_d | D, E and the ring delay over D_ref and E_ref, the FO4 delay and switching energy of the resistive abr_inv_1 at the sweep's corner (`runs/fo4_tt.txt` and `runs/fo4_ss.txt`, FO4 delay and switching energy below) |

The static power is taken out because a cell can draw a current that lasts as long as its state does (the P node of LP stalls near |Vtp| in state 001), which would make E grow with the step. An operating point is no substitute, because such a node settles slowly, so `abrisk.sweep.leakage` gives the operating point of each state only as the floor that the static power settles towards. The mirror adder draws no lasting current, and its static power is the tail of the transition. A static power below -2 nW, past the noise of the deck, and an energy that is not positive once the static term is out stop the sweep before any table is written, with the point and the state named. A second integrator carries the net energy through the input pins alone, which the energy check reads. `make fo4` writes the FO4 table of each corner on both extractions, and the sweep refuses a corner without one, a table made at another corner or on the capacitance-only extraction, and a D_ref or E_ref that is not a positive finite number. It refuses a point's netlist without resistors as well.

The window is 15 ns because the rest must hold a settled tail. With a 6 ns window the sweep's deck gave states of K = (4.5, 9.5) a mean power of down to -92 nW over the rest on the resistive netlist at tt, where a deck with a 20 ps largest step gave +7 nW. From 15 ns after the edge the sweep's deck agrees with a deck of a 100 ps largest step within 1.8 nW on every state of (4.5, 9.5) and (10, 10), and doubling the step to 40 ns moved E of abr_fa_cmc_1 by +0.15 %. At (1, 1) the static power of the 56 states runs from 1.8 to 9.5 nW, over an operating-point floor of 0.023 to 0.035 nW that agrees with the leakage of the tt Liberty within 0.01 %. These runs and their commits are in `runs/sweep_cmc_history.md`, and `tests/test_sweep.py` holds the step test below 1 % at (1, 1) and (10, 10) and the floor within 2 % of the Liberty.

An input that crosses after the carry has switched did not cause it, so it is left out of the smallest delay. Without that rule the transitions on which all three inputs change would give negative delays, because the carry settles once two of them have arrived. A slow input on a strong stack can still switch the carry before it reaches half of VDD (K = (10, 1.5), where A and B rise together and the carry falls 3.7 ps before A crosses). Such a transition takes its delay from the earliest input, which is negative and never sets D.

### Decks

A deck loads the continuous device models of the kit's section for the corner (`spice.device_models`), as the kit's combined library does, and leaves out its legacy discrete models, which the extracted cells do not use. Loading the whole library took about 5.5 s of each process, for an operating point of one resistor. A device from the left-out files is an unknown subcircuit and fails the deck.

ngspice keeps only the vectors that the measures read. The energy of each window is read off a 1 F capacitor fed by a behavioural source that carries the net power, so it uses the simulator's own time steps. ngspice rounds a `find` measure to six digits, which would leave the energy of a 5 ns rest in steps of about 1e-18 J (0.2 nW), so the rest is integrated on its own with an `integ` measure of the saved power. Crossings are reported as times after the start of their transition, because ngspice prints six digits and a time late in the pattern would keep only whole picoseconds.

The default charge tolerance of 1e-14 C is more than a 1 fF net holds at 1.8 V, so the truncation error did not limit the step across an edge. A charge tolerance of 1e-16 C lets the step follow the edges, and a largest step of 1 ns then crosses the settled part of each transition in a few steps. Against decks with reltol 1e-5, chgtol 1e-17 and a 5 ps largest step, these settings stayed within 0.15 % in D, 0.6 % in E and 0.2 % in the ring delay at K = (1, 1) and (10, 10) (`runs/sweep_cmc_history.md`).

One point goes in each deck, although a deck holds up to eight. A deck of the four points K_C1 = 1 and K_C2 = 1 to 2.5 took 84 s, against 15 to 19 s for each point alone (both with chgtol 1e-17 and the whole library), because every edge of any point sets the time step of all of them.

### The CMC sweep at tt

The committed table, `runs/sweep_cmc_tt.csv`, holds all 361 points of the dense floorplan on the resistive netlist, normalised to the resistive abr_inv_1 (D_ref 126.3 ps and E_ref 11.23 fJ). `taskset -c 2-7 make sweep-cmc` made it from an empty cache on commit "Mirror adder: an A bridge keeps a licon on each of its lines, so that an upper gate stays within the shared columns' poly run at every finger width" in 98 min 21 s on six cores, while the other two ran the grid and a CI run. Extraction took 244 s, and simulation 93.5 s of one core a point, with 465 MB in the largest ngspice process. At that rate eight cores would take about 74 minutes, past the 60 minutes of the architecture's budget, which is listed in `signoff/pending`. The static power runs from 4.0 nW at (1, 1) to 15.1 nW. `runs/sweep_cmc_tt.md` and `runs/sweep_cmc_tt_ring_d.md` are the selections and fits on d and on the ring delay. CI simulates (1, 1), (4, 4) and (10, 10) again with `make sweep-check`, holds d, e and ring_d within 1 % of the table and the area within 0.01 um2. Earlier sweeps, the chain floorplan's among them, are in `runs/sweep_cmc_history.md`.

![EEC of the CMC sweep at tt](runs/sweep_cmc_tt.png)

| Point | K_C1 | K_C2 | Area (um2) | D (ps) | E (fJ) | Static power (nW) | Ring delay (ps) | d | e | ring_d |
|---|---|---|---|---|---|---|---|---|---|---|
| D_min, (0, 1) | 4.5 | 10 | 47.55 | 229.4 | 59.85 | 10.8 | 144.7 | 1.816 | 5.330 | 1.145 |
| (1, 3) | 2.5 | 7 | 35.03 | 232.5 | 41.82 | 8.4 | 163.1 | 1.841 | 3.724 | 1.291 |
| (1, 2), (1, 1), (2, 1), (3, 1) | 1 | 1.5 | 20.02 | 330.8 | 18.54 | 4.1 | 235.0 | 2.619 | 1.651 | 1.861 |
| E_min, (1, 0) | 1 | 1 | 20.02 | 429.8 | 17.97 | 4.0 | 279.3 | 3.403 | 1.600 | 2.211 |

The fit on d over the four distinct points gives e0 = 1.543 (10th to 90th percentile 1.529 to 1.558), d0 = 1.796 (1.789 to 1.803) and gamma = 0.032 (0.026 to 0.038), with an RMS orthogonal distance of 0.0014 and a condition number of 73.2. On the ring delay the selection runs from (1, 1) to (6, 10) (ring_d 1.115, e 5.953), and the fit gives e0 = 1.290 (1.079 to 1.468), d0 = 1.061 (1.001 to 1.115) and gamma = 0.239 (0.098 to 0.478), with an RMS distance of 0.017.

Against the chain floorplan's resistive table (`runs/sweep_cmc_tt_chain.csv`, every copy in the lower half, the same deck and reference):

| Figure | Chain floorplan | Dense floorplan |
|---|---|---|
| D_min | (3.5, 9.5), 70.07 um2, d 1.633, e 4.745 | (4.5, 10), 47.55 um2, d 1.816, e 5.330 |
| E_min | (1, 1), 20.02 um2, d 3.403, e 1.600 | the same cell |
| least e at d <= 2.0 | 2.598 at (1.5, 3.5), 47.55 um2 | 3.333 at (2, 5.5), 35.03 um2 |
| least e at ring_d <= 1.2 | 3.873 at (3, 7), 57.56 um2 | 4.372 at (4.5, 6.5), 37.54 um2 |
| fit on d: e0, d0, gamma | 1.410, 1.576, 0.133 | 1.543, 1.796, 0.032 |
| fit on the ring delay: e0, d0, gamma | 1.200, 0.971, 0.386 | 1.290, 1.061, 0.239 |
| sweep time | 93 min 42 s on six cores, 89.2 s of one core a point | 98 min 21 s on six cores, 93.5 s of one core a point |

Over the 357 points past the compact floorplan, the dense floorplan takes 32 % less area (median, up to 42 %), and lengthens D by 16 % (median, from 0 to 35 %), the ring delay by 6 % (from -1 to 36 %) and E by 4 % (up to 22 %). The delay goes to the COUT_N jumper: every upper copy drives COUT_N through its 1.31 kohm. At (1, 2) and (1.5, 2) the pull-up is split into two fingers of 0.42 um, one of them in the upper half, and D grows by 35 % and 32 %. At (2, 2) the one pMOS finger stands in the upper half (+21 %). The points whose pull-up stays mostly in the lower half lose least ((1.5, 10) and (1, 10), within 1 % in D). So the dense floorplan moves the curve to larger d at equal e (five points of both tables side by side are in `runs/sweep_cmc_history.md`), and the choice between the two floorplans is one of area against delay, which finding 27 of `doc/design_review.rst` takes up. The figures were read from the two committed tables and the reports of `python -m abrisk.eec`.

## Energy-delay analysis

Every sweep writes its points into one CSV format, read and written by `abrisk/points.py`. The first line is a comment that names the command that wrote the table and, for a sweep, the digest of the reference that its d, e and ring_d are normalised to. The header gives every column as `name [unit]`. A table carries exactly the K factors of its topology, each named `k_` followed by the factor in lower case (`k_c1` and `k_c2` for CMC).

| Column | Unit | Contents |
|---|---|---|
| k_FACTOR | 1 | one column for each K factor of the topology |
| area | um2 | cell area |
| d | 1 | delay D over D_ref, the FO4 delay of abr_inv_1 |
| e | 1 | energy E over E_ref, the switching energy of abr_inv_1 |
| ring_d | 1 | ring delay over D_ref |
| delay, energy, ring_delay, static_power | ps, fJ, ps, nW | raw figures, optional |

The reader stops with the file and line at a missing or unknown column, a unit that differs, a field count that differs from the header, a value that is not a positive finite number, or a repeated K point. A file that is not UTF-8 text is refused in one line.

`python -m abrisk.eec TABLE [--delay d|ring_d] [--out-dir DIR]` selects the points, fits the curve and writes `NAME.md` and `NAME.png`, beside the table or into DIR. The name gains `_ring_d` with `--delay ring_d`. DIR must be a folder or a path that can become one, which is checked before the table is read. The selected points minimise e^i d^j for (i, j) in (0, 1), (1, 3), (1, 2), (1, 1), (2, 1), (3, 1) and (1, 0), compared as i ln e + j ln d. Exact ties go to the smaller area and then to the K values in order, so the selection does not depend on the order of the table. The non-dominated set is kept beside them and plotted. With `--delay ring_d` the ring delay takes the place of d (case 3 of the second review).

The fit is equation 2 of section II of the comparison paper, (e / e0 - 1)(d / d0 - 1) = gamma, over the distinct selected points. Linear least squares on e d = d0 e + e0 d + c, with c = e0 d0 (gamma - 1), gives the start. scipy's least_squares then minimises the orthogonal distance in log space. The foot of every point on the curve is an unknown of its own, so the distance is exact, and ln d0 and ln e0 are bounded by the least d and e. The report gives the RMS orthogonal distance, the condition number of the distances against ln d0, ln e0 and ln gamma, and the 10th and 90th percentiles of each parameter over 200 fits to the residuals resampled onto the curve (seed 1). Exactly three distinct points determine the curve, which is then marked as not fitted and has no interval. Fewer than three distinct points, a non-finite value, a start or fit that puts a point on or below an asymptote, and a start with gamma at or below zero are errors.

`abrisk/chain.py` fits the chain delay against the stage count n in two forms and reports p and b / a (case 4 of the second review). D(n) = c + a n^p is fitted with scipy's least_squares, started from the straight line through the points, and D(n) = c + a n + b n^2 by linear least squares. With lengths 2, 4, 8 and 16 the power form keeps one degree of freedom. Fewer than three distinct lengths and a non-finite value are errors.

`python -m abrisk.chain TABLE` fits a chain table and prints c, a and p of the power form, and the offset, linear and quadratic terms and b / a of the quadratic form. The table follows the points format, with one row for each chain length, except that the first comment line that names what wrote it is required. The reader stops with the file and line at a repeated length or a value outside the range below.

| Column | Unit | Contents |
|---|---|---|
| stages | 1 | stage count n, a whole number of at least 1 |
| delay | ps | delay D(n) of the chain, positive and finite |

The test inputs are generated by `tests/cases/eec/make_cases.py` with fixed seeds and by `tests/cases/chain/make_cases.py`.

| Test | Case | Result |
|---|---|---|
| Fit recovery | four curves from the equation, one of them CPL-like (d and e spanning 1.21 and 1.25, gamma 0.04) | e0, d0 and gamma within 2e-13 (limit 1 %) |
| Narrow curve | the seven CPL-like points with 1 % log-normal scatter (seed 1) | e0 3.159 to 3.565 (true 3.4), d0 2.469 to 2.735 (2.6), gamma 0.0192 to 0.0762 (0.04) |
| Selection | unequal points in file order, reversed and shuffled, on d and on ring_d | the same selection and non-dominated set |
| Chain exponent | linear chains with offsets of plus and minus one stage, and a chain growing as n^2 | p = 1.000 with b / a under 1e-6, and p = 2.000 |

The narrow-curve interval covers the truth for scatter seed 1. Over scatter seeds 1 to 40, run once to study the method, all three intervals covered their values together in 22 of 38 seeds that gave a fit, so the 10th to 90th percentile interval is narrower than its nominal coverage on such a curve.

The example `doc/eec_example.md` and its plot were made by `make eec-example` (`python tests/cases/eec/make_cases.py`, then `python -m abrisk.eec tests/cases/eec/eec_example.csv --out-dir doc`). Its points come from a 19 x 19 grid generated from the equation with e0 = 1.6, d0 = 2.2 and gamma = 0.7, with 1 % scatter, and are not measured. Its fit gives 1.541, 2.103 and 0.815, and its intervals miss the generating values, for the reason of the listed miss below.

## Checks of the project's own figures

signoff simulates the delays, slews, pin capacitance, leakage and rise-plus-fall energy of every Liberty table again. The figures that it does not simulate again are compared at one point by the tests:

| Figure | Compared with | Test |
|---|---|---|
| rise and fall energy of one edge | an independent ngspice run, each input edge alone | `tests/test_liberty_figures.py` |
| leakage of state !A | an operating point in the same run | `tests/test_liberty_figures.py` |
| table entry behind each `specify` delay | the Liberty entry [3][3] and the independent run | `tests/test_liberty_figures.py` |
| Liberty optimism at one arc of each cell | the c simulation of the same arc with the characteriser's deck, within 5 % or 2 ps of the Liberty at abr_inv_1 | `tests/test_optimism.py` |
| FO4 delay of abr_inv_1 (D_ref) | an RC estimate with the input-ramp term, from the extracted capacitance and drive currents | `tests/test_fo4.py` |
| sweep delay D of abr_fa_cmc_1 | its worst transition alone, from the settled state before it, in a deck of its own with the kit's whole library, reltol 1e-4, chgtol 1e-17 and a 5 ps step (403.7 against 401.8 ps at tt, within 3 %) | `tests/test_sweep.py` |
| sweep ring delay of abr_fa_cmc_1 | the carry bench, which drives and loads one stage with the same copies (252.5 against 253.4 ps, within 2 %) | `tests/test_sweep.py` |
| sweep energy E of abr_fa_cmc_1 | C_sw VDD^2 / 2 of the switched nets, with E less its input pins' share, on the resistive netlist (17.60 against 17.01 fJ at tt, C_sw = 10.50 fF, ratio within 0.7 to 1.4) | `tests/test_energy_check.py` |
| sweep static power of abr_fa_cmc_1 | the mean power over the rest of the same step in the one-transition deck of its worst transition, read off its integrator (3.18 against 3.41 nW at tt, ratio within 0.7 to 1.4) | `tests/test_sweep.py` |
| leakage floor of abr_fa_cmc_1 | the leakage of each state in the tt Liberty (within 0.01 %, bound 2 %) | `tests/test_sweep.py` |

The delay, ring-delay and static power rows were printed by `abrisk.sweep.simulate`, `abrisk.sweep.evaluate`, `abrisk.sweep.single` and `abrisk.rings.carry_delay` on the capacitance-only netlist of abr_fa_cmc_1 and the sources of commit "Resistive extraction of the library cells and of the kit cells measured beside them, in a configuration that signoff extract reads; ...", and the leakage row by `abrisk.sweep.leakage` on the same sources. The energy row was printed by `python -m abrisk.energy_check` on commit "Energy check on the resistive extraction: ...". The tests hold each to the bounds in the table.

The energy check (`abrisk/energy_check.py`) probes the settled level of every internal net and both outputs of the device under test at the end of each transition, in the sweep's own deck. The supply gives a net C dV on each rise of dV, so E_est is VDD times the sum of the rising swings times each net's capacitance, over 56. Each net's capacitance is worked out from the extracted netlist: its wiring capacitors (a coupling capacitor counts on both nets), Cox W L plus the overlaps cgso and cgdo of every gate on it, and the area, sidewall and gate-edge junction terms (cjs, cjsws and cjswgs, with permod = 1) of every drain and source on it. The carry and sum nets also carry the gates and pin wiring of their load copies. The constants are the tt values of the bins of the two devices that the cells use (nshort_model.48 and phighvt_model.48 of the kit's `continuous/models_fet.spice`).

The check reads the resistive netlist in `build/extracted_rc` by default, because the figure is set beside silicon, and the capacitance-only netlist in `build/extracted` with `--extraction c`. The deck, with its driver and load copies, is built on the same netlist. The nodes that resistors join are merged into one net, and the devices and capacitors on any of its nodes count on that net. A capacitor with both ends in one net drops out. A net is named, and probed, at one of its own nodes: its port, else the node that Magic keeps under the net's name (every other node of the net is that name followed by `__`), else its first node in sorted order. Resistors that join two ports would short them in the estimate, so the check fails on them and names both ports. The tests hold the capacitance of each probed net of abr_fa_cmc_1, and its C_sw, on the two extractions within 5 % of each other.

The carry and sum nets take 45 % and 41 % of E_est. The input pins do not return over the closed walk all that they take, because their gates couple to nets that switch. The deck integrates their net energy on a second capacitor. On the resistive netlist they take 0.364 fJ of E = 17.966 fJ at (1, 1), which is 2.0 %, against 0.261 fJ of 17.864 fJ (1.5 %) on the capacitance-only one. At (4.5, 9.5) they take 1.56 fJ of 55.00 fJ, which is 2.8 %, in the sweep's record of commit "Poly-run test of the mirror adder measures with abrisk.layout_figures instead of a second measure of its own; ...". On the layouts before the pins moved, integrating the saved pin voltages and currents of the same deck at (1, 1) gave 0.242 fJ against the capacitor's 0.245 fJ. E_est counts only what the supply gives, so the check compares E less the input pins' share with it. On the resistive netlist that is 17.602 fJ against 17.010 fJ (C_sw = 10.500 fF), a ratio of 1.035 within the bounds of 0.7 to 1.4, and the capacitance-only netlist gives 17.604 against 17.014 fJ (C_sw = 10.502 fF), a ratio of 1.035 as well. These figures were printed by `python -m abrisk.energy_check` and `python -m abrisk.energy_check --extraction c` on commit "Energy check on the resistive extraction: ...". The estimate leaves out short-circuit current.

## Listed misses

| Test | Why it fails |
|---|---|
| `tests/test_fo4.py::test_fo4_delay_agrees_with_rc_estimate` | the plain estimate C_L VDD / (2 I_on) leaves out the slow input ramp that the weak 0.42 um pMOS of the driver gives, and is 1.66 times short of the simulated FO4 delay; the estimate with the input-ramp term agrees within 12 % |
| `tests/test_eec.py::test_narrow_curve_intervals_cover_the_truth_after_selection` | the selection keeps four of the seven scattered CPL-like points and drops the three that scattered upwards, so the resampled residuals understate the scatter and no interval covers its true value (gamma 0.017 to 0.026 against 0.04) |
| `tests/test_cmc.py::test_gate_width_per_area` at (8, 4) against 0.6 and (8, 1) against 0.4 | nMOS-heavy points put nMOS in upper copies, whose COUT_N joins widen their groups (Mirror adder, Layout figures) |
| `tests/test_cmc.py::test_gates_lie_within_their_poly_run_limit` at (1, 1) | the compact floorplan contacts the sum's COUT_N gate in the lower channel, and a jumper to an upper contact does not fit in 8 sites |
| `tests/test_pins.py::test_driver_pins_have_two_access_points_on_the_generated_cell` for the three drivers, `test_pins_have_two_access_points_on_the_committed_abstracts` for the three drivers, and `test_pins_reach_their_tracks_on_the_committed_abstracts` for abr_inv_4 and abr_clkbuf_8 | with `-pinonly` the drivers' outputs hold fewer than two access points (Mirror adder, above) |

These tests are marked `xfail` and stay in the suite.

## Sign-off

| File | Contents |
|---|---|
| `signoff/abr.limits.toml` | kind, kit, the corners tt_025C_1v80 and ss_100C_1v60 (with `ring_span` of the "c" ring bench), and the swing, spread and stretch rows of ring_cmc31 |
| `signoff/abr.toml` | cells, views, the kit cells for abutment, ring_cmc31 on "c" as a block with its bench, `[[rebuilt]]` for LEF, Liberty and the mirror adder's schematic, and the faults even_ring, tied_ab and swapped_columns |
| `signoff/structures.limits.toml` | kind, kit, the same corners with `ring_span` of the "rc" ring benches, and the swing, spread and stretch rows of the three rings |
| `signoff/structures.toml` | the three rings on "rc" as blocks with their benches |
| `signoff/resistive.toml` | the library cells and the kit cells measured beside them, for the resistive extraction of `make extract-rc` (read by `signoff extract` only) |
| `signoff/pending` | one row for each item that is not met yet, with its reason |

`signoff/structures.toml` includes a limits file of its own, because an included file cannot be overridden and the resistive rings need longer windows. The rows of ring_cmc31 stand in both limits files with the same limits. The lef check of signoff fails a ring without a LEF where the configuration's library lists no cell, though it only notes the same ring in `signoff/abr.toml`. No ring is placed as a macro, so none has a LEF, and each ring's lef item is a 'tool:' row of `signoff/pending`.

## CI time

`.ci/run` sets up the Python environment, builds and characterises the four Release 1 cells, runs the driver block and ring_cmc31 through the flow, runs `signoff run signoff/abr.toml` (with the bench of ring_cmc31 and the faults even_ring, tied_ab and swapped_columns), prints `signoff/pending`, runs pytest, simulates three points of the CMC sweep again (`make sweep-check`) and signs off the five table points of the mirror adder's grid (`make grid-check`). On a clean clone of commit "Pin rule test: the groups take every met1 track of both halves, the compact floorplan leaves eight", with an empty HOME, `taskset -c 0,1 bash .ci/run` passed in 47 min 10 s on two cores. Its time for each change that moves it is kept in `runs/ci_times.md`.
