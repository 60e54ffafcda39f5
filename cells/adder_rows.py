import dataclasses
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cells.stages import Layout  # noqa: E402
from tech import TechError  # noqa: E402

@dataclasses.dataclass
class Row:
    """A stage row: gates in diffusion order, the node of each column, and one finger width per copy and side.

    Copies beyond the first repeat the path, every other one reversed, and share their end column with the one
    before. A copy without a width on one side leaves that side empty. A node of None is a series node, drawn
    without a contact."""
    gates: list
    nodes_n: list
    nodes_p: list
    widths_n: list
    widths_p: list

    def __post_init__(self):
        for side, nodes in (("n", self.nodes_n), ("p", self.nodes_p)):
            if len(nodes) != len(self.gates) + 1:
                raise TechError(f"a row of {len(self.gates)} gates needs {len(self.gates) + 1} {side} nodes")
            if nodes[0] is None or nodes[-1] is None:
                raise TechError("the end nodes of a row need contacts")
        if not self.widths_n and not self.widths_p:
            raise TechError("a row needs a width on one side at least")

    @property
    def copies(self):
        return max(len(self.widths_n), len(self.widths_p))

    def expanded(self):
        """(gates, nodes_n, nodes_p, widths_n, widths_p) of all copies in a line.

        Copies whose widths differ on a side where both have a device do not share a column: a step in the diffusion
        beside a gate would break its overhang, so a gap (a gate of None) parts them and each keeps its own end
        column. A copy without a device on one side ends that side's diffusion and breaks nothing."""
        gates, nodes_n, nodes_p, widths_n, widths_p = [], [self.nodes_n[0]], [self.nodes_p[0]], [], []
        previous = None
        for copy in range(self.copies):
            order = slice(None) if copy % 2 == 0 else slice(None, None, -1)
            copy_gates = self.gates[order]
            copy_n, copy_p = self.nodes_n[order], self.nodes_p[order]
            if copy_n[0] != nodes_n[-1] or copy_p[0] != nodes_p[-1]:
                raise TechError(f"copy {copy} of the row cannot share its end column")
            width_n = self.widths_n[copy] if copy < len(self.widths_n) else None
            width_p = self.widths_p[copy] if copy < len(self.widths_p) else None
            if previous is not None and any(None not in pair and pair[0] != pair[1]
                                            for pair in zip(previous, (width_n, width_p))):
                gates.append(None)
                nodes_n.append(copy_n[0])
                nodes_p.append(copy_p[0])
                widths_n.append(None)
                widths_p.append(None)
            previous = (width_n, width_p)
            gates += copy_gates
            nodes_n += copy_n[1:]
            nodes_p += copy_p[1:]
            widths_n += [width_n] * len(copy_gates)
            widths_p += [width_p] * len(copy_gates)
        return gates, nodes_n, nodes_p, widths_n, widths_p


def check_positions(tech, gate_x, columns, nodes_n, nodes_p, gates):
    rules = tech.rules
    if len(columns) != len(gate_x) + 1:
        raise TechError(f"{len(columns)} columns for {len(gate_x)} gates")
    spacing = rules["poly_space"] + rules["poly_width"]
    for index, (left, right) in enumerate(zip(gate_x, gate_x[1:])):
        if right - left < spacing:
            raise TechError(f"gates {index} and {index + 1} stand {right - left} nm apart, under {spacing} nm")
    end = end_distance(tech)
    for index, x in enumerate(columns):
        if nodes_n[index] is None and nodes_p[index] is None:
            continue
        for gate in (index - 1, index):
            if 0 <= gate < len(gate_x) and gates[gate] is not None and abs(gate_x[gate] - x) < end:
                raise TechError(f"the contact of column {index} stands {abs(gate_x[gate] - x)} nm from gate {gate}, "
                                f"under {end} nm")


def end_distance(tech):
    """From an end column to its gate."""
    rules = tech.rules
    return rules["licon_size"] // 2 + rules["licon_gate_space"] + rules["poly_width"] // 2


class Floorplan(Layout):
    """A double-height adder: stage rows in either half and the joins between their nets."""

    def __init__(self, name, tech, sites):
        super().__init__(name, tech, sites)
        self.islands = {}

    def row(self, row, gate_x, upper, edge_p=None, columns=None):
        """Draw a row with its gates at gate_x; returns the columns' x and the li1 island of each contact.

        Columns stand midway between their gates unless given."""
        tech = self.tech
        gates, nodes_n, nodes_p, widths_n, widths_p = row.expanded()
        if len(gate_x) != len(gates):
            raise TechError(f"{len(gate_x)} gate positions for a row of {len(gates)} gates")
        end = end_distance(tech)
        if columns is None:
            columns = [gate_x[0] - end] + [(left + right) // 2 for left, right in zip(gate_x, gate_x[1:])] + [gate_x[-1] + end]
        check_positions(tech, gate_x, columns, nodes_n, nodes_p, gates)
        params = {"columns": columns, "gates": list(gate_x)}
        if any(width is not None for width in widths_n):
            params["nmos"] = {"nodes": nodes_n, "widths": widths_n}
        if any(width is not None for width in widths_p):
            params["pmos"] = {"nodes": nodes_p, "widths": widths_p}
            if edge_p is not None:
                params["pmos"]["edge"] = edge_p
        self.place(self.templates.stage, params, 0, upper)
        geometry = self.templates.stage_geometry(params)
        islands = {key: (node, box) for key, (node, _, box) in self.templates.stage_islands(geometry).items()}
        return {"gates": gates, "gate_x": list(gate_x), "columns": columns, "islands": islands,
                "lines": geometry["lines"], "upper": upper}

    # joins
    def line(self, x, low, high, upper=False):
        """A poly line of gate width from low to high (local y)."""
        half = self.tech.rules["poly_width"] // 2
        self.shape([[x - half, min(low, high)], [x + half, max(low, high)]], "poly", upper)

    def contact(self, x, y, upper=False, poly_left=None, poly_right=None):
        """A poly contact centred at (x, y); the pad may reach further along x to meet a line or a bridge."""
        rules = self.tech.rules
        half = rules["licon_size"] // 2
        side, end = rules["licon_poly_enclosure"], rules["licon_poly_enclosure_end"]
        self.shape([[x - half, y - half], [x + half, y + half]], "licon", upper)
        left = x - half - side if poly_left is None else min(poly_left, x - half - side)
        right = x + half + side if poly_right is None else max(poly_right, x + half + side)
        self.shape([[left, y - half - end], [right, y + half + end]], "poly", upper)
        return [[x - half, y - half], [x + half, y + half]]

    def strap(self, x0, x1, y, upper=False):
        """li1 along a channel row, centred on y, from x0 to x1 (both kept within the strap)."""
        half = self.tech.rules["li_width"] // 2
        box = [[min(x0, x1) - half, y - half], [max(x0, x1) + half, y + half]]
        self.shape(box, "li1", upper)
        return box

    def widen(self, box, y, upper=False):
        """Widen an li1 strap across y, so that an mcon centred on y lies inside it; returns the strap."""
        half = self.tech.rules["mcon_size"] // 2
        box = [[box[0][0], min(box[0][1], y - half)], [box[1][0], max(box[1][1], y + half)]]
        self.shape(box, "li1", upper)
        return box

    def second_track(self, x0):
        """The least x1 for which a strap from x0 to x1 covers two li1 tracks with room for an mcon."""
        grid, half = self.tech.grid["li1"], self.tech.rules["li_width"] // 2
        first = -(-(x0 - half + self.tech.rules["mcon_size"] // 2 - grid["offset"]) // grid["pitch"])
        return grid["offset"] + (first + 1) * grid["pitch"] + self.tech.rules["mcon_size"] // 2 - half

    def mcon(self, x, y, upper=False):
        half = self.tech.rules["mcon_size"] // 2
        self.shape([[x - half, y - half], [x + half, y + half]], "mcon", upper)

    def met1_join(self, boxes, upper=False, outward=-1):
        """Join li1 islands on one horizontal met1 track: the track next to the islands' middle on the side of
        outward (-1 down, +1 up, in the frame of the half), with each island run out to its mcon."""
        rules, grid = self.tech.rules, self.tech.grid["met1"]
        half = rules["mcon_size"] // 2
        middle = sum((box[0][1] + box[1][1]) // 2 for box in boxes) // len(boxes)
        track = (middle - grid["offset"]) // grid["pitch"] + (outward > 0)
        y = grid["offset"] + track * grid["pitch"]
        for box in boxes:
            x = (box[0][0] + box[1][0]) // 2
            self.shape([[box[0][0], min(box[0][1], y - half)], [box[1][0], max(box[1][1], y + half)]], "li1", upper)
            self.mcon(x, y, upper)
        xs = [(box[0][0] + box[1][0]) // 2 for box in boxes]
        # met1 encloses each mcon by 60 nm along the bar and 30 nm across it
        self.shape([[min(xs) - half - 60, y - half - 30], [max(xs) + half + 60, y + half + 30]], "met1", upper)
        return y

    def pad(self, x, y, upper, poly_left, poly_right, tall=False):
        """A poly contact at (x, y) whose poly reaches from poly_left to poly_right, under li1 that encloses the licon
        across x (flat) or across y (tall)."""
        self.contact(x, y, upper, poly_left, poly_right)
        rules = self.tech.rules
        half, extra = rules["licon_size"] // 2, rules["li_licon_enclosure_end"]
        if tall:
            box = [[x - half, y - half - extra], [x + half, y + half + extra]]
        else:
            box = [[x - half - extra, y - half], [x + half + extra, y + half]]
        self.shape(box, "li1", upper)
        return box

    def high_mcon(self, track):
        """y of an mcon whose met1 keeps its spacing above a met1 strap on track."""
        rules = self.tech.rules
        return (track + rules["met1_width"] // 2 + rules["met1_space"] + rules["met1_mcon_enclosure"]
                + rules["mcon_size"] // 2)

    def stub(self, x, y, track, upper, narrow=False):
        """An mcon at (x, y) on li1, and met1 from it to a strap on track; returns x."""
        rules = self.tech.rules
        half = rules["mcon_size"] // 2
        side, end = rules["met1_mcon_enclosure"], rules["met1_mcon_enclosure_end"]
        self.shape([[x - half, y - half], [x + half, y + half]], "li1", upper)
        self.mcon(x, y, upper)
        across, along = half + (side if narrow else end), half + (end if narrow else side)
        bar = rules["met1_width"] // 2
        self.shape([[x - across, min(y - along, track - bar)], [x + across, max(y + along, track + bar)]], "met1", upper)
        return x

    def via_pad(self, x, y, upper):
        """An mcon at (x, y) with its met1 landing."""
        rules = self.tech.rules
        half = rules["mcon_size"] // 2
        self.mcon(x, y, upper)
        across, along = half + rules["met1_mcon_enclosure_end"], half + rules["met1_mcon_enclosure"]
        self.shape([[x - across, y - along], [x + across, y + along]], "met1", upper)

    def islands_to(self, boxes, track, upper):
        """li1 islands run out to an mcon on a met1 track; returns their x."""
        half = self.tech.rules["mcon_size"] // 2
        xs = []
        for box in boxes:
            x = (box[0][0] + box[1][0]) // 2
            self.shape([[box[0][0], min(box[0][1], track - half)], [box[1][0], max(box[1][1], track + half)]], "li1",
                       upper)
            self.via_pad(x, track, upper)
            xs.append(x)
        return xs

    def bar(self, xs, track, upper):
        """met1 along a track from the first x to the last, as long as the mcon landings at its ends."""
        if not xs:
            return
        rules = self.tech.rules
        reach = rules["mcon_size"] // 2 + rules["met1_mcon_enclosure_end"]
        half = rules["met1_width"] // 2
        self.shape([[min(xs) - reach, track - half], [max(xs) + reach, track + half]], "met1", upper)

    def npc(self, x0, x1, low, high, upper=False):
        self.shape([[x0, low], [x1, high]], "npc", upper)
