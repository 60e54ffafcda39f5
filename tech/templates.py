import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .technology import TechError, snap


def rect(xy, layer, purpose="drawing"):
    return Rect(xy=np.array(xy), layer=[layer, purpose])


def pin(xy, layer, net):
    return Pin(xy=np.array(xy), layer=[layer, "pin"], netname=net)


def contact_column(tech, x, bottom, top):
    """Licons stacked along a diffusion column centred at x, between bottom and top (nm).

    The stack stays clear of the li1 rails, so that the li1 over it keeps its spacing to them."""
    rules, row = tech.rules, tech.row
    size, space = rules["licon_size"], rules["licon_space"]
    clear = row["rail_li1_width"] // 2 + rules["li_space"] + rules["li_licon_enclosure_end"]
    low = max(bottom + rules["diff_licon_enclosure_end"], clear)
    high = min(top - rules["diff_licon_enclosure_end"], row["half"] - clear)
    if high - low < size:
        raise TechError(f"no licon fits in the diffusion from {bottom} to {top} nm")
    count = (high - low + space) // (size + space)
    first = snap((low + high) // 2 - (count * size + (count - 1) * space) // 2, tech.grid["placement"][1], "down")
    return [[[x - size // 2, first + n * (size + space)], [x + size // 2, first + n * (size + space) + size]]
            for n in range(count)]


def _instance(name, cellname, elements, pins, width, height, transform, params):
    return VirtualInstance(name=name, libname="abrisk", cellname=cellname, xy=np.array([0, 0]),
                           native_elements=elements, shape=None, pitch=np.array([width, height]),
                           unit_size=np.array([width, height]), pins=pins, transform=transform, params=params)


class Templates:
    """laygo2 templates of the abr_dbl row, drawn from the rules of the technology file."""

    def __init__(self, tech):
        self.tech = tech
        self.mos = UserDefinedTemplate(self._mos_bbox, self._mos_pins, self._mos_generate, name="mos")
        self.poly_contact = UserDefinedTemplate(self._pc_bbox, self._pc_pins, self._pc_generate, name="poly_contact")
        self.frame = UserDefinedTemplate(self._frame_bbox, self._frame_pins, self._frame_generate, name="frame")
        self.stage = UserDefinedTemplate(self._stage_bbox, self._stage_pins, self._stage_generate, name="stage")

    # row device
    def mos_geometry(self, params):
        tech, rules = self.tech, self.tech.rules
        kind, fingers, width = params["kind"], params["fingers"], params["w"]
        if kind not in ("nmos", "pmos"):
            raise TechError(f"device kind must be nmos or pmos, not '{kind}'")
        if not isinstance(fingers, int) or fingers < 1:
            raise TechError(f"finger count must be a whole number of at least 1, not {fingers!r}")
        band = tech.row[f"{kind}_band"]
        limit = band[1] - band[0]
        if width < 420:
            raise TechError(f"finger width {width} nm is below 420 nm, the least width with a model bin at L = 150 nm")
        if width > limit:
            raise TechError(f"finger width {width} nm exceeds the {limit} nm {kind} diffusion band of the row; "
                            f"use more fingers")
        tech.on_grid(width, 5, "finger width")
        bottom, top = (band[1] - width, band[1]) if kind == "nmos" else (band[0], band[0] + width)
        pitch = tech.row["site_width"]
        enclosure = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
        return dict(kind=kind, fingers=fingers, width=width, bottom=bottom, top=top, pitch=pitch,
                    diff=[[-enclosure, bottom], [fingers * pitch + enclosure, top]])

    def _mos_bbox(self, params):
        g = self.mos_geometry(params)
        half = g["pitch"] // 2
        return np.array([[-half, g["bottom"]], [g["fingers"] * g["pitch"] + half, g["top"]]])

    def _mos_pins(self, params):
        g = self.mos_geometry(params)
        pins = {}
        for column in range(g["fingers"] + 1):
            x = column * g["pitch"]
            licons = contact_column(self.tech, x, g["bottom"], g["top"])
            extension = self.tech.rules["li_licon_enclosure_end"]
            pins[f"sd{column}"] = pin([[x - 85, licons[0][0][1] - extension], [x + 85, licons[-1][1][1] + extension]],
                                      "li1", f"sd{column}")
        return pins

    def _mos_generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        g = self.mos_geometry(params)
        rules = self.tech.rules
        elements = {"diff": rect(g["diff"], "diff")}
        reach = params.get("gate_to")
        for finger in range(g["fingers"]):
            x = finger * g["pitch"] + g["pitch"] // 2
            low, high = g["bottom"] - rules["poly_endcap"], g["top"] + rules["poly_endcap"]
            if reach is not None:
                low, high = min(low, reach), max(high, reach)
            elements[f"gate{finger}"] = rect([[x - rules["poly_width"] // 2, low], [x + rules["poly_width"] // 2, high]], "poly")
        for column in range(g["fingers"] + 1):
            x = column * g["pitch"]
            for n, box in enumerate(contact_column(self.tech, x, g["bottom"], g["top"])):
                elements[f"licon{column}_{n}"] = rect(box, "licon")
        pins = self._mos_pins(params)
        for key, one in pins.items():
            elements[f"li_{key}"] = rect(one.xy, "li1")
        return _instance(name, f"{g['kind']}_nf{g['fingers']}", elements, pins,
                         (g["fingers"] + 1) * g["pitch"], g["top"] - g["bottom"], transform, params)

    # poly contact on the gate-contact band
    def _pc_box(self, params):
        rules, band = self.tech.rules, self.tech.row["gate_contact"]
        half = rules["licon_size"] // 2
        licon = [[-half, band[0]], [half, band[1]]]
        if band[1] - band[0] != rules["licon_size"]:
            raise TechError("gate_contact band must be one licon high")
        end, side = rules["licon_poly_enclosure_end"], rules["licon_poly_enclosure"]
        poly = [[-half - end, band[0] - side], [half + end, band[1] + side]]
        li_left = params.get("li_left", -half - rules["li_licon_enclosure_end"])
        li_right = params.get("li_right", half + rules["li_licon_enclosure_end"])
        li = [[min(li_left, -half - rules["li_licon_enclosure_end"]), band[0]],
              [max(li_right, half + rules["li_licon_enclosure_end"]), band[1]]]
        return licon, poly, li

    def _pc_bbox(self, params):
        _, poly, _ = self._pc_box(params)
        return np.array(poly)

    def _pc_pins(self, params):
        _, _, li = self._pc_box(params)
        return {"g": pin(li, "li1", "g")}

    def _pc_generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        licon, poly, li = self._pc_box(params)
        elements = {"licon": rect(licon, "licon"), "poly": rect(poly, "poly"), "li": rect(li, "li1")}
        return _instance(name, "poly_contact", elements, self._pc_pins(params),
                         poly[1][0] - poly[0][0], poly[1][1] - poly[0][1], transform, params)

    # rails, wells, implants and boundary of a double-height cell
    def frame_width(self, params):
        sites = params["sites"]
        if not isinstance(sites, int) or sites < 1:
            raise TechError(f"cell width must be a whole number of sites, not {sites!r}")
        return sites * self.tech.row["site_width"]

    def _frame_bbox(self, params):
        return np.array([[0, 0], [self.frame_width(params), self.tech.row["height"]]])

    def _frame_pins(self, params):
        width, row = self.frame_width(params), self.tech.row
        rail = row["rail_met1_width"] // 2
        return {
            "VGND_bottom": pin([[0, -rail], [width, rail]], "met1", "VGND"),
            "VPWR": pin([[0, row["half"] - rail], [width, row["half"] + rail]], "met1", "VPWR"),
            "VGND_top": pin([[0, row["height"] - rail], [width, row["height"] + rail]], "met1", "VGND"),
        }

    def _frame_generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        tech, row = self.tech, self.tech.row
        width, height, half = self.frame_width(params), row["height"], row["half"]
        elements = {}
        li = row["rail_li1_width"] // 2
        mcon = tech.rules["mcon_size"] // 2
        for n, y in enumerate((0, half, height)):
            elements[f"rail_li{n}"] = rect([[0, y - li], [width, y + li]], "li1")
            for k, x in enumerate(range(row["rail_mcon_pitch"] // 2, width, row["rail_mcon_pitch"])):
                elements[f"rail_mcon{n}_{k}"] = rect([[x - mcon, y - mcon], [x + mcon, y + mcon]], "mcon")
        for key, one in self._frame_pins(params).items():
            elements[f"rail_{key}"] = rect(one.xy, "met1")
        overhang = row["nwell_overhang"]
        well = tech.mirror(row["nwell"])
        elements["nwell"] = rect([[-overhang, well[0]], [width + overhang, well[1]]], "nwell")
        for layer in ("psdm", "hvtp"):
            band = tech.mirror(row[layer])
            elements[layer] = rect([[0, band[0]], [width, band[1]]], layer)
        low = row["nsdm"]
        elements["nsdm_bottom"] = rect([[0, low[0]], [width, low[1]]], "nsdm")
        elements["nsdm_top"] = rect([[0, height - low[1]], [width, height - low[0]]], "nsdm")
        npc = row["npc"]
        elements["npc_bottom"] = rect([[0, npc[0]], [width, npc[1]]], "npc")
        elements["npc_top"] = rect([[0, height - npc[1]], [width, height - npc[0]]], "npc")
        elements["areaid"] = rect([[0, 0], [width, height]], "areaid_sc")
        elements["boundary"] = rect([[0, 0], [width, height]], "prBoundary")
        return _instance(name, f"frame_{params['sites']}", elements, self._frame_pins(params), width, height,
                         transform, params)

    # stage row of an adder: one diffusion path on each side, gates at given x, devices only where a width is given
    def stage_geometry(self, params):
        tech, rules, row = self.tech, self.tech.rules, self.tech.row
        columns, gates = params["columns"], params["gates"]
        if len(columns) != len(gates) + 1:
            raise TechError(f"a stage row of {len(gates)} gates needs {len(gates) + 1} columns, not {len(columns)}")
        enclosure = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
        sides = {}
        for kind in ("nmos", "pmos"):
            side = params.get(kind)
            if side is None:
                continue
            nodes, widths = side["nodes"], side["widths"]
            if len(nodes) != len(columns) or len(widths) != len(gates):
                raise TechError(f"{kind} side of the stage row: {len(nodes)} nodes and {len(widths)} widths "
                                f"for {len(columns)} columns")
            band = row[f"{kind}_band"]
            edge = side.get("edge", band[1] if kind == "nmos" else band[0])
            spans = []
            for width in widths:
                if width is None:
                    spans.append(None)
                    continue
                if width < 420:
                    raise TechError(f"{kind} finger of {width} nm is below 420 nm, the least width with a model bin")
                tech.on_grid(width, 5, "finger width")
                span = (edge - width, edge) if kind == "nmos" else (edge, edge + width)
                if span[0] < band[0] or span[1] > band[1]:
                    raise TechError(f"{kind} finger of {width} nm leaves the {band[0]} to {band[1]} nm band of the row")
                spans.append(span)
            diffusion, contacts = [], []
            for index, x in enumerate(columns):
                left = spans[index - 1] if index > 0 else None
                right = spans[index] if index < len(gates) else None
                if left is None and right is None:
                    contacts.append(None)
                    continue
                if left is not None:
                    diffusion.append([[columns[index - 1], left[0]], [x, left[1]]])
                else:
                    diffusion.append([[x - enclosure, right[0]], [x, right[1]]])
                if right is None:
                    diffusion.append([[x, left[0]], [x + enclosure, left[1]]])
                present = [span for span in (left, right) if span is not None]
                low, high = max(span[0] for span in present), min(span[1] for span in present)
                contacts.append(None if nodes[index] is None else (low, high))
            sides[kind] = dict(nodes=nodes, spans=spans, diffusion=diffusion, contacts=contacts)
        if not sides:
            raise TechError("a stage row needs an nmos or a pmos side")
        lines = []
        endcap = rules["poly_endcap"]
        for index, x in enumerate(gates):
            spans = [sides[kind]["spans"][index] for kind in sides if sides[kind]["spans"][index] is not None]
            if not spans:
                lines.append(None)
                continue
            lines.append([[x - rules["poly_width"] // 2, min(s[0] for s in spans) - endcap],
                          [x + rules["poly_width"] // 2, max(s[1] for s in spans) + endcap]])
        return dict(sides=sides, lines=lines, columns=columns)

    def stage_islands(self, geometry):
        """li1 over each contact column, run to its rail where the node is the side's supply."""
        tech, rules, row = self.tech, self.tech.rules, self.tech.row
        rails = {"nmos": ("VGND", 0), "pmos": ("VPWR", row["half"])}
        islands = {}
        for kind, side in geometry["sides"].items():
            for index, (x, node, span) in enumerate(zip(geometry["columns"], side["nodes"], side["contacts"])):
                if span is None:
                    continue
                cuts = contact_column(tech, x, *span)
                low = cuts[0][0][1] - rules["li_licon_enclosure_end"]
                high = cuts[-1][1][1] + rules["li_licon_enclosure_end"]
                supply, rail = rails[kind]
                if node == supply:
                    low, high = min(low, rail), max(high, rail)
                islands[f"{kind[0]}{index}"] = (node, cuts, [[x - rules["li_width"] // 2, low], [x + rules["li_width"] // 2, high]])
        return islands

    def _stage_bbox(self, params):
        g = self.stage_geometry(params)
        boxes = [box for side in g["sides"].values() for box in side["diffusion"]] + [line for line in g["lines"] if line]
        return np.array([[min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)],
                         [max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)]])

    def _stage_pins(self, params):
        islands = self.stage_islands(self.stage_geometry(params))
        return {key: pin(box, "li1", node) for key, (node, _, box) in islands.items()}

    def _stage_generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        g = self.stage_geometry(params)
        elements = {}
        for kind, side in g["sides"].items():
            for number, box in enumerate(side["diffusion"]):
                elements[f"{kind}_diff{number}"] = rect(box, "diff")
        for number, box in enumerate(g["lines"]):
            if box is not None:
                elements[f"gate{number}"] = rect(box, "poly")
        islands = self.stage_islands(g)
        for key, (_, cuts, box) in islands.items():
            elements[f"li_{key}"] = rect(box, "li1")
            for number, cut in enumerate(cuts):
                elements[f"licon_{key}_{number}"] = rect(cut, "licon")
        pins = {key: pin(box, "li1", node) for key, (node, _, box) in islands.items()}
        box = self._stage_bbox(params)
        return _instance(name, f"stage_{len(g['columns'])}", elements, pins, box[1][0] - box[0][0], box[1][1] - box[0][1],
                         transform, params)
