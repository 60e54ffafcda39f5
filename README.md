# Abrisk

Abrisk is a SKY130 standard-cell library of one-bit full adders and their drivers, with the ring oscillators and carry chains that measure the adders on silicon. The cells are double height (5.44 um) on their own site, `abr_dbl`, and sit in the 2.72 um rows of sky130_fd_sc_hd with ground on both outer rails and power in the middle. Every layout is generated in Python from the project's own laygo2 technology for SKY130 in `tech/`, drawn from the kit's design rules. Only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt are used, at L = 0.15 um and W_min = 0.42 um.

## Set-up

Two commands do all the work on a fresh machine:

    make        # installs the Python environment on first use, builds the library and signs it off
    make test   # builds, signs off, prints signoff/pending and runs pytest

`make setup` alone creates `.venv` from `requirements.txt` and installs Debian's python3-venv when it is missing. `.ci/run` is what CI runs on a clean clone.

The build needs these tools of the machine image: Magic, Netgen, KLayout, ngspice and OpenROAD, with the sky130A PDK under `$PDK_ROOT`, and `signoff`. The project does not write or change any check that `signoff` makes. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is printed by `make test`, and no release is cut while that list holds a row.

## Row and site

| Item | Value |
|---|---|
| Site | `abr_dbl`, 0.46 x 5.44 um, CLASS CORE, SYMMETRY X Y (`lef/abr_site.lef`) |
| Rails | met1, 0.48 um wide, at y = 0 (VGND), 2.72 (VPWR) and 5.44 (VGND), with li1 and mcon under each |
| N-well | 1.305 to 4.135 um, continuing the wells of the hd rows above and below |
| Implants | nsdm to 1.015 um and from 4.425 um, psdm 1.355 to 4.085 um, hvtp 1.25 to 4.19 um, over the whole width |
| Pins | li1, each covering an li1 track (x = 0.23 + 0.46 k um), labelled in the top cell |
| Taps | none in the cells; the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 in the hd rows |

The two VGND rails are separate pieces that the row joins, so the configuration lists VGND under `joined`.

## Cells

| Cell | Function | Area (um2) | Kit cell | Kit area (um2) | State |
|---|---|---|---|---|---|
| abr_inv_1 | Y = !A | 7.507 | sky130_fd_sc_hd__inv_1 | 3.75 | drawn, drc, abutment, lvs, pex, lef and original pass |

abr_inv_1 uses only the lower half of its double-height frame, so it takes twice the area of the kit's single-height inverter. The area is the `abr_inv_1.area_um2` figure of `signoff run signoff/abr.toml` on commit "Row template, abr_inv_1 and sign-off in CI". The kit area is that of its LEF (1.38 x 2.72 um).

Every other cell of the library is listed in the signoff configuration from the start, and its rows in `signoff/pending` say why it is not built yet.

## Layout generation

`tech/sky130.yaml` holds the layer map (the kit's GDS numbers), the design rules the templates use, the row bands and the grids. `tech.Tech` reads and checks it, and builds laygo2's placement grid (0.46 um by 0.005 um) and routing grids for li1, met1 and met2. `tech.Templates` holds laygo2 `UserDefinedTemplate`s for a row device of nMOS or pMOS with any finger count (diffusion, gates and contact columns), a poly contact, and the frame of rails, wells, implants, `areaid.standardc` and prBoundary. A device's finger width must lie between W_min and the height of its diffusion band (0.65 um for nMOS, 1.0 um for pMOS), so a wider device is given more fingers.

Cell generators in `cells/` place template instances on the placement grid of a laygo2 `Design`, add the li1 straps and the pins, and write GDS. `make cells` builds every library layout into `build/gds/`, and `make lef` writes the abstracts into `build/lef/` with Magic (`tech/write_lef.tcl`). The committed `lef/` files must equal the rebuilt ones.

laygo2 0.6.9 writes GDS only through gdspy, which is not in the pinned set, so `tech/export.py` writes the GDS with gdstk from the laygo2 design. This is the one use of the gdstk fallback, and every cell goes through it. laygo2 also imports matplotlib at start-up, so matplotlib is pinned too.

## Sign-off

| File | Contents |
|---|---|
| `signoff/abr.limits.toml` | kind, kit, the corners tt_025C_1v80 and ss_100C_1v60, and the ring swing rows |
| `signoff/abr.toml` | cells, views, the kit cells for abutment, the rings as blocks, `[[rebuilt]]` |
| `signoff/pending` | one row for each item that is not met yet, with its reason |

## CI time

`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME took 64 s (1 min 4 s wall time), on commit "Row template, abr_inv_1 and sign-off in CI", including the installation of the Python environment.
