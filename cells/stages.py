import argparse
import dataclasses
import pathlib
import sys

import numpy as np
from laygo2.object.database import Design

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tech import TechError, Templates, write_gds  # noqa: E402
from tech.templates import pin, rect  # noqa: E402

W_MIN = 420


@dataclasses.dataclass
class Stage:
    """An inverter stage: fingers of one nMOS and one pMOS width, in the lower or upper half of the row."""
    fingers: int
    wn: int
    wp: int
    upper: bool = False


def add(design, name, shape):
    shape.name = name
    design.append(shape)


class Layout:
    """A double-height cell under construction, drawn in lower-half coordinates and mirrored for the upper half."""

    def __init__(self, name, tech, sites):
        self.name, self.tech, self.sites = name, tech, sites
        self.templates = Templates(tech)
        self.pitch = tech.row["site_width"]
        self.height = tech.row["height"]
        self.design = Design(name=name, libname="abrisk")
        self.count = 0
        add(self.design, "frame", self.templates.frame.generate(name="frame", params={"sites": sites}))

    def flip(self, box, upper):
        box = np.array(box)
        if upper:
            box = np.array([[box[0][0], self.height - box[1][1]], [box[1][0], self.height - box[0][1]]])
        return box

    def shape(self, box, layer, upper):
        self.count += 1
        add(self.design, f"shape{self.count}", rect(self.flip(box, upper), layer))

    def place(self, template, params, column, upper):
        self.count += 1
        instance = template.generate(name=f"inst{self.count}", params=params, transform="MX" if upper else "R0")
        x = self.tech.on_grid(column * self.pitch, self.tech.grid["placement"][0], "instance origin")
        mn = self.tech.placement_grid.mn(np.array([x, self.height if upper else 0]))
        self.design.place(instance, self.tech.placement_grid, mn)
        return instance

    def local(self, box, upper):
        """A box of a placed instance back in lower-half coordinates."""
        return self.flip(np.sort(np.array(box), axis=0), upper)

    def column_x(self, column):
        return column * self.pitch

    def stage(self, stage, column, input_pin=None):
        """Draw a stage whose first contact column is at site edge column; returns its li1 and poly reach."""
        tech, row = self.tech, self.tech.row
        if stage.fingers < 1:
            raise TechError(f"a stage needs at least one finger, not {stage.fingers}")
        band = row["gate_contact"]
        upper = stage.upper
        nmos = self.place(self.templates.mos, {"kind": "nmos", "fingers": stage.fingers, "w": stage.wn, "gate_to": band[0]},
                          column, upper)
        pmos = self.place(self.templates.mos, {"kind": "pmos", "fingers": stage.fingers, "w": stage.wp, "gate_to": band[1]},
                          column, upper)
        bar_low, bar_high = band[0] - tech.rules["licon_poly_enclosure"], band[1] + tech.rules["licon_poly_enclosure"]
        gates = [self.local(nmos.native_elements[f"gate{finger}"].xy + nmos.xy, upper) for finger in range(stage.fingers)]
        gate_left, gate_right = gates[0][0][0], gates[-1][1][0]
        x0 = self.column_x(column)
        low, high = self.channel()
        result = {"gate_left": gate_left, "gate_right": gate_right, "bar": (bar_low, bar_high),
                  "x0": x0, "upper": upper, "end_column": column + stage.fingers}
        contacts = [(self.local(nmos.pins[f"sd{index}"].xy, upper), self.local(pmos.pins[f"sd{index}"].xy, upper))
                    for index in range(stage.fingers + 1)]

        # input pad over the two tracks left of the first drain
        detour = None
        if input_pin is not None:
            pad, result["poly_left"] = self.input_pad(column, upper)
            result["input"] = pad
            detour = self.detour(pad, contacts)
        else:
            result["poly_left"] = gate_left

        # sources to the rails on even columns, drains on odd columns
        result["drains"] = []
        for index, (source_n, source_p) in enumerate(contacts):
            if index % 2 == 0:
                self.shape([[source_n[0][0], 0], source_n[1]], "li1", upper)
                self.shape([source_p[0], [source_p[1][0], row["half"]]], "li1", upper)
                continue
            if index == 1 and detour is not None:
                boxes = [[source_n[0], [detour[1][0], source_n[1][1]]], [source_p[0], [detour[1][0], source_p[1][1]]],
                         detour]
            else:
                boxes = [[source_n[0], source_p[1]]]
            for box in boxes:
                self.shape(box, "li1", upper)
            result["drains"] += boxes

        # output bar across the channel
        drains = range(1, stage.fingers + 1, 2)
        first, last = contacts[drains[0]][0], contacts[drains[-1]][0]
        left, right = first[0][0], last[1][0]
        if detour is not None:
            left, right = detour[0][0], max(right, detour[1][0])
        result["output"] = [[left, low], [right, high]]
        return result

    def channel(self):
        """Bottom and top of li1 in the gate-contact band, grown to hold an mcon on the met1 track through it."""
        band, grid = self.tech.row["gate_contact"], self.tech.grid["met1"]
        half = self.tech.rules["mcon_size"] // 2
        track = grid["offset"] + -(-(band[0] - grid["offset"]) // grid["pitch"]) * grid["pitch"]
        if track > band[1]:
            raise TechError(f"no met1 track crosses the gate-contact band from {band[0]} to {band[1]} nm")
        return min(band[0], track - half), max(band[1], track + half)

    def li_track(self, site):
        """x of the li1 track over a site."""
        return self.tech.grid["li1"]["offset"] + site * self.pitch

    def input_pad(self, column, upper):
        """Poly contact at site edge column under an li1 pad over the tracks of the sites either side of it."""
        half = self.tech.rules["li_width"] // 2
        x0 = self.column_x(column)
        left, right = self.li_track(column - 1) - half, self.li_track(column) + half
        contact = self.place(self.templates.poly_contact, {"li_left": left - x0, "li_right": right - x0}, column, upper)
        low, high = self.channel()
        pad = [[left, low], [right, high]]
        self.shape(pad, "li1", upper)
        return pad, self.local(contact.native_elements["poly"].xy + contact.xy, upper)[0][0]

    def detour(self, pad, contacts):
        """li1 that joins the first drain's contacts right of the input pad, out of the pad's way in the channel.

        It stops short of the next source column, or reaches the cell's last li1 track where there is none."""
        rules = self.tech.rules
        left = pad[1][0] + rules["li_space"]
        if len(contacts) > 2:
            right = contacts[2][0][0][0] - rules["li_space"]
        else:
            right = self.li_track(self.sites - 1) + rules["li_width"] // 2
        if right - left < rules["li_width"]:
            raise TechError(f"no room for the first drain's detour between {left} and {right} nm")
        drain_n, drain_p = contacts[1]
        return [[left, drain_n[0][1]], [right, drain_p[1][1]]]

    def poly_bar(self, left, right, upper):
        band = self.tech.row["gate_contact"]
        enclosure = self.tech.rules["licon_poly_enclosure"]
        self.shape([[left, band[0] - enclosure], [right, band[1] + enclosure]], "poly", upper)

    def label(self, net, box, layer, upper):
        self.count += 1
        add(self.design, f"pin_{net}_{self.count}", pin(self.flip(box, upper), layer, net))

    def output_pin(self, net, stage, bar):
        """Labels the output on its bar, grown in y along every drain li1 that spans the bar's whole width.

        Magic's `lef write -pinonly` takes one label of a net as the pin and turns the rest of the net into obstruction,
        so the label must hold the crossings that the router lands on (the detour column of abr_inv_1)."""
        label = np.array(bar)
        grown = True
        while grown:
            grown = False
            for box in np.array(stage["drains"]):
                spans = box[0][0] <= label[0][0] and box[1][0] >= label[1][0]
                meets = box[0][1] <= label[1][1] and box[1][1] >= label[0][1]
                if spans and meets and (box[0][1] < label[0][1] or box[1][1] > label[1][1]):
                    label[0][1], label[1][1] = min(label[0][1], box[0][1]), max(label[1][1], box[1][1])
                    grown = True
        self.label(net, label, "li1", stage["upper"])

    def supplies(self):
        for key, one in self.templates._frame_pins({"sites": self.sites}).items():
            self.label(one.netname, one.xy, "met1", False)
        middle = self.sites * self.pitch // 2
        half = self.tech.row["half"]
        self.label("VPB", [[middle - 85, half - 85], [middle + 85, half + 85]], "nwell", False)
        self.label("VNB", [[middle - 85, -85], [middle + 85, 85]], "pwell", False)

    def write(self, folder):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return write_gds(self.design, self.tech, folder / f"{self.name}.gds", self.name)


def drive_main(family, generate, default, argv=None):
    """Command line of a generator that takes a drive: writes the GDS of one cell."""
    parser = argparse.ArgumentParser(description=f"write the GDS of an {family} cell")
    parser.add_argument("--drive", type=int, default=default)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        path = generate(args.drive).write(args.out)
    except TechError as error:
        sys.exit(f"{family}: {error}")
    print(f"wrote {path}")
