import argparse
import pathlib
import sys

import numpy as np
from laygo2.object.database import Design

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tech import Tech, TechError, Templates, write_gds  # noqa: E402
from tech.templates import pin, rect  # noqa: E402

UNIT_WIDTH = 420


def add(design, name, shape):
    shape.name = name
    design.append(shape)


def name_of(drive):
    return f"abr_inv_{drive}"


def generate(drive=1, tech=None):
    """Layout of abr_inv_<drive>: one nMOS and one pMOS finger of W_min per unit of drive, in the lower half."""
    if drive != 1:
        raise TechError(f"abr_inv drive {drive} is not drawn yet; drive 1 is")
    tech = tech or Tech()
    templates = Templates(tech)
    row, pitch = tech.row, tech.row["site_width"]
    sites = drive + 2
    design = Design(name=name_of(drive), libname="abrisk")

    design.append(templates.frame.generate(name="frame", params={"sites": sites}))

    # devices, first contact column on the first inner site edge
    x0 = tech.on_grid(pitch, tech.grid["placement"][0], "device origin")
    contact_row = row["gate_contact"]
    nmos = templates.mos.generate(name="mn", params={"kind": "nmos", "fingers": drive, "w": UNIT_WIDTH,
                                                     "gate_to": contact_row[0]})
    pmos = templates.mos.generate(name="mp", params={"kind": "pmos", "fingers": drive, "w": UNIT_WIDTH,
                                                     "gate_to": contact_row[1]})
    origin = tech.placement_grid.mn(np.array([x0, 0]))
    for device in (nmos, pmos):
        design.place(device, tech.placement_grid, origin)

    # gate contact on the source column, its li1 reaching the first li1 track
    track = tech.grid["li1"]["offset"]
    strap = tech.rules["li_width"] // 2
    contact = templates.poly_contact.generate(name="pc", params={"li_left": track - strap - x0})
    design.place(contact, tech.placement_grid, origin)
    gate = nmos.native_elements["gate0"].xy + nmos.xy
    add(design, "gate_bar", rect([[x0, contact_row[0] - 50], [gate[1][0], contact_row[1] + 50]], "poly"))

    # sources to the rails, drains joined as Y on the last li1 track of the cell
    source_n = nmos.pins["sd0"].xy
    source_p = pmos.pins["sd0"].xy
    add(design, "strap_vgnd", rect([[source_n[0][0], 0], source_n[1]], "li1"))
    add(design, "strap_vpwr", rect([source_p[0], [source_p[1][0], row["half"]]], "li1"))
    drain_n = nmos.pins["sd1"].xy
    drain_p = pmos.pins["sd1"].xy
    last_track = track + (sites - 1) * pitch
    output = [[drain_n[0][0], drain_n[0][1]], [last_track + strap, drain_p[1][1]]]
    add(design, "y_li", rect(output, "li1"))

    # ports
    add(design, "pin_A", pin(contact.pins["g"].xy, "li1", "A"))
    add(design, "pin_Y", pin(output, "li1", "Y"))
    for key, one in templates._frame_pins({"sites": sites}).items():
        add(design, f"pin_{key}", pin(one.xy, "met1", one.netname))
    width = sites * pitch
    middle = width // 2
    add(design, "pin_VPB", pin([[middle - 85, row["half"] - 85], [middle + 85, row["half"] + 85]], "nwell", "VPB"))
    add(design, "pin_VNB", pin([[middle - 85, -85], [middle + 85, 85]], "pwell", "VNB"))
    return design


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of an abr_inv cell")
    parser.add_argument("--drive", type=int, default=1)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        tech = Tech()
        design = generate(args.drive, tech)
    except TechError as error:
        sys.exit(f"abr_inv: {error}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = write_gds(design, tech, out / f"{name_of(args.drive)}.gds", name_of(args.drive))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
