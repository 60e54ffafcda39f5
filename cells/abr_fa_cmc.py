import argparse
import dataclasses
import fractions
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cells.adder_rows import Floorplan, Row  # noqa: E402
from cells.stages import W_MIN  # noqa: E402
from tech import Tech, TechError  # noqa: E402

K_LOW, K_HIGH, K_STEP = 1.0, 10.0, 0.5

# finger grid (nm) and rounding limit
# The limit is a Fraction, so that a rounding of exactly 1 % compares equal and is refused.
GRID, ROUNDING = 5, fractions.Fraction(1, 100)

# sum stage in the upper half: z N S C2 v B2 u A2 G A1 z B1 G C1 z
SUM_GATES = ["COUT_N", "CIN", "B", "A", "A", "B", "CIN"]
SUM_N_NODES = ["z", "SUM_N", None, None, "VGND", "z", "VGND", "z"]
SUM_P_NODES = ["zp", "SUM_N", None, None, "VPWR", "zp", "VPWR", "zp"]
SUM_X = [475, 1030, 1470, 1900, 2330, 2760, 3200]
SUM_COLUMNS = [260, 690, 1250, 1685, 2115, 2545, 2975, 3415]
# lower-half frame of the upper half: the sum pMOS sits low, leaving two contact rows in the channel
SUM_P_EDGE = 1935

# carry stage under the sum: G B x A G A y B COUT_N CIN x
CARRY_GATES = ["B", "A", "A", "B", "CIN"]
CARRY_N_NODES = ["VGND", "x", "VGND", None, "COUT_N", "x"]
CARRY_P_NODES = ["VPWR", "xp", "VPWR", None, "COUT_N", "xp"]
# the carry pMOS starts high, leaving two contact rows in the channel
CARRY_P_EDGE = 1820

# group of copies past the sum, its lower and upper copies on the same gate columns: G A y B COUT_N CIN x A G B x
GROUP_GATES = ["A", "B", "CIN", "A", "B"]
GROUP_N_NODES = ["VGND", None, "COUT_N", "x", "VGND", "x"]
GROUP_P_NODES = ["VPWR", None, "COUT_N", "xp", "VPWR", "xp"]

# channel rows (y in the frame of each half)
ROW_A, ROW_COUT = 1190, 1530
ROW_CIN, ROW_B = 1160, 1615
# the single row of poly contacts of a dense channel, which licon.9 and psdm.5a allow beside a 1.0 um pMOS
ROW_PAD = 1160
# the sum's COUT_N contact keeps the li1 spacing above the z island
ROW_SUM_COUT = 1190
# hd tracks that the B and CIN straps are widened across
# Their pads stay off these tracks, because pads on neighbouring tracks would break the poly spacing.
TRACK_CIN, TRACK_B = 1190, 1530
# met1 tracks of a half from its outer rail: x, pads from below, pads from above, COUT_N, xp
TRACK_X, TRACK_LOW, TRACK_HIGH, TRACK_COUT, TRACK_XP = 1, 2, 4, 5, 6


def check_k(name, value):
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise TechError(f"{name} must be a number, not {value!r}")
    if value < K_LOW or value > K_HIGH:
        raise TechError(f"{name} = {value:g} is outside {K_LOW:g} to {K_HIGH:g}")
    if abs(value / K_STEP - round(value / K_STEP)) > 1e-9:
        raise TechError(f"{name} = {value:g} is off the {K_STEP:g} grid")
    return round(value / K_STEP) * K_STEP


def k_text(value):
    return f"{value:.1f}".replace(".", "p")


def name_of(k_c1, k_c2):
    if (k_c1, k_c2) == (1.0, 1.0):
        return "abr_fa_cmc_1"
    return f"abr_fa_cmc_k{k_text(k_c1)}_k{k_text(k_c2)}"


def fingers(total, limit, what):
    """Equal widths (nm) of the fingers that carry at least total nm, none wider than limit nor below W_min.

    The finger is rounded up to the 5 nm grid, which may add less than ROUNDING of the width."""
    count = -(-total // limit)
    finger = -(-total // (GRID * count)) * GRID
    if finger < W_MIN or finger > limit:
        raise TechError(f"{what} of {total} nm cannot be split into fingers of {W_MIN} to {limit} nm")
    if (finger * count - total) >= ROUNDING * total:
        raise TechError(f"{what} of {total} nm in {count} equal fingers of {finger} nm grows by "
                        f"{finger * count - total} nm, {float(ROUNDING):.0%} or more")
    return [finger] * count


def split(total, count):
    """Width (nm) of count equal fingers carrying total nm, or None where they fall below W_min or round up by
    ROUNDING or more."""
    finger = -(-total // (GRID * count)) * GRID
    if finger < W_MIN or (finger * count - total) >= ROUNDING * total:
        return None
    return finger


@dataclasses.dataclass
class Copies:
    """Carry fingers of one floorplan: the finger widths (nm), the devices (has nMOS, has pMOS) of the copy under the
    sum stage, and of each group past it, whose lower and upper copies stand on the same gate columns."""
    width_n: int
    width_p: int
    first: tuple
    groups: list

    @property
    def compact(self):
        return not self.groups

    def half(self, upper):
        return [group[1 if upper else 0] for group in self.groups]


def slots(count_n, count_p, first):
    """Groups of (lower, upper) devices for the fingers left after the first copy, each half of a group holding one
    device at least; None where the fingers cannot fill both halves of every group."""
    rest_n, rest_p = count_n - first[0], count_p - first[1]
    if rest_n < 0 or rest_p < 0:
        return None
    groups = max(-(-rest_n // 2), -(-rest_p // 2))
    if rest_n + rest_p < 2 * groups:
        return None
    low = min(rest_n, groups)
    up = rest_n - low
    lower = [[index < low, False] for index in range(groups)]
    upper = [[index >= groups - up, False] for index in range(groups)]
    # pmos: empty upper halves, empty lower halves, then beside the nmos, lower first
    order = ([upper[index] for index in range(groups) if not upper[index][0]]
             + [lower[index] for index in range(groups) if not lower[index][0]]
             + [lower[index] for index in range(groups) if lower[index][0]]
             + [upper[index] for index in range(groups) if upper[index][0]])
    for half in order[:rest_p]:
        half[1] = True
    return [(tuple(low_half), tuple(up_half)) for low_half, up_half in zip(lower, upper)]


def copies(k_c1, k_c2, tech):
    """The carry fingers and where they stand.

    A single finger on each side that fits under the sum stage makes the compact floorplan. Otherwise the first copy
    stands under the sum stage and the rest go in groups of two halves. Where the least finger counts leave a half of a
    group empty, one more finger on a side, or a first copy without one side, is taken. Of these, the narrowest
    floorplan is chosen, and of equal ones the first with the fewest fingers."""
    band_n, band_p = tech.row["nmos_band"], tech.row["pmos_band"]
    total_n, total_p = round(k_c1 * W_MIN), round(k_c2 * W_MIN)
    least_n = len(fingers(total_n, band_n[1] - band_n[0], "a carry nMOS"))
    least_p = len(fingers(total_p, band_p[1] - band_p[0], "a carry pMOS"))
    if least_n == 1 and least_p == 1 and total_p <= band_p[1] - CARRY_P_EDGE:
        return Copies(fingers(total_n, band_n[1] - band_n[0], "a carry nMOS")[0],
                      fingers(total_p, band_p[1] - CARRY_P_EDGE, "a carry pMOS")[0], (True, True), [])
    best = None
    for extra_n, extra_p in ((0, 0), (0, 1), (1, 0), (1, 1)):
        count_n, count_p = least_n + extra_n, least_p + extra_p
        width_n, width_p = split(total_n, count_n), split(total_p, count_p)
        if width_n is None or width_p is None:
            continue
        for first in ((True, True), (True, False), (False, True)):
            groups = slots(count_n, count_p, first)
            if not groups:
                continue
            found = Copies(width_n, width_p, first, groups)
            cost = group_positions(found, tech, 0)[0][-1]
            if best is None or cost < best[0]:
                best = (cost, found)
    if best is None:
        raise TechError(f"no floorplan holds {total_n} nm of carry nMOS and {total_p} nm of carry pMOS")
    return best[1]


def generate(k_c1=1.0, k_c2=1.0, tech=None):
    k_c1, k_c2 = check_k("K_C1", k_c1), check_k("K_C2", k_c2)
    tech = tech or Tech()
    plan = copies(k_c1, k_c2, tech)
    if plan.compact:
        return compact(name_of(k_c1, k_c2), plan, tech)
    return dense(name_of(k_c1, k_c2), plan, tech)


def compact(name, copies_plan, tech):
    """The carry under the sum stage alone, its gates running on as the sum's."""
    rules, row = tech.rules, tech.row
    carry = Row(CARRY_GATES, CARRY_N_NODES, CARRY_P_NODES, [copies_plan.width_n], [copies_plan.width_p])
    carry_x = SUM_X[2:]
    plan = Floorplan(name, tech, 8)
    height = row["height"]
    width = plan.sites * row["site_width"]
    li = rules["li_width"] // 2
    licon = rules["licon_size"] // 2
    pad = licon + rules["licon_poly_enclosure_end"]
    overhang = rules["li_licon_enclosure_end"]

    # stage rows
    total = plan.row(Row(SUM_GATES, SUM_N_NODES, SUM_P_NODES, [W_MIN], [W_MIN]), SUM_X, True, SUM_P_EDGE, SUM_COLUMNS)
    stage = plan.row(carry, carry_x, False, CARRY_P_EDGE)
    sum_bottom = height - total["lines"][0][1][1]

    # shared gates through the VPWR rail, and the sum's COUT_N gate down to the lower channel
    for index in range(len(carry_x)):
        plan.line(carry_x[index], stage["lines"][index][1][1], sum_bottom)
    plan.line(SUM_X[0], ROW_COUT - pad, sum_bottom)

    # A: bridge of the two A gates
    a_x = SUM_COLUMNS[4]
    plan.contact(a_x, ROW_A, poly_left=SUM_X[3] - rules["poly_width"] // 2, poly_right=SUM_X[4] + rules["poly_width"] // 2)
    a_pin = plan.strap(a_x - overhang, plan.second_track(a_x - overhang), ROW_A)

    # COUT_N: the sum's COUT_N gate comes down to a strap that runs past the carry output
    plan.contact(SUM_X[0], ROW_COUT)
    couts = [box for node, box in stage["islands"].values() if node == "COUT_N"]
    cout_x = sorted({(box[0][0] + box[1][0]) // 2 for box in couts})
    cout_pin = plan.strap(SUM_X[0] - overhang, cout_x[-1], ROW_COUT)
    plan.npc(0, width, row["npc"][0], ROW_COUT + licon + rules["npc_licon_enclosure"])
    for x in cout_x:
        boxes = [box for box in couts if (box[0][0] + box[1][0]) // 2 == x]
        low = min([box[1][1] for box in boxes if box[1][1] < ROW_COUT] + [ROW_COUT])
        high = max([box[0][1] for box in boxes if box[0][1] > ROW_COUT] + [ROW_COUT])
        plan.shape([[x - li, low], [x + li, high]], "li1", False)

    cin_pin, b_pin, sum_pin = sum_channel(plan, total, tech, SUM_X[6] + overhang, SUM_X[5] + overhang)

    # inner nodes on met1, each on the track beside its islands away from the channel
    for found, upper in ((total, True), (stage, False)):
        for node, outward in (("z" if upper else "x", -1), ("zp" if upper else "xp", 1)):
            plan.met1_join([box for one, box in found["islands"].values() if one == node], upper, outward)

    label_ports(plan, a_pin, b_pin, cin_pin, cout_pin, sum_pin)
    return plan


def label_ports(plan, a_pin, b_pin, cin_pin, cout_pin, sum_pin):
    """A and COUT_N in the lower half, B, CIN and SUM_N in the upper, and the supplies."""
    plan.label("A", a_pin, "li1", False)
    plan.label("B", b_pin, "li1", True)
    plan.label("CIN", cin_pin, "li1", True)
    plan.label("COUT_N", cout_pin, "li1", False)
    plan.label("SUM_N", sum_pin, "li1", True)
    plan.supplies()


def sum_channel(plan, total, tech, cin_end, b_end, npc_end=None):
    """CIN and B straps on the two rows of the sum's channel, and the SUM_N join across it; returns the pin boxes."""
    rules, row = tech.rules, tech.row
    li = rules["li_width"] // 2
    licon = rules["licon_size"] // 2
    overhang = rules["li_licon_enclosure_end"]
    width = plan.sites * row["site_width"]
    cin = [SUM_X[1], SUM_X[6]]
    b = [SUM_X[2], SUM_X[5]]
    for x in cin:
        plan.contact(x, ROW_CIN, True)
    for x in b:
        plan.contact(x, ROW_B, True)
    plan.npc(0, width if npc_end is None else npc_end, row["npc"][0], ROW_B + licon + rules["npc_licon_enclosure"],
             True)

    # SUM_N: its two islands joined across the channel
    sum_islands = [box for node, box in total["islands"].values() if node == "SUM_N"]
    x = SUM_COLUMNS[1]
    plan.shape([[x - li, min(box[1][1] for box in sum_islands)], [x + li, max(box[0][1] for box in sum_islands)]],
               "li1", True)
    sum_pin = [[x - li, min(box[0][1] for box in sum_islands)], [x + li, max(box[1][1] for box in sum_islands)]]

    # C2's contact stands beside SUM_N's column, so its li1 reaches up and down instead of left
    cin_pin = plan.widen(plan.strap(cin[0], cin_end, ROW_CIN, True), TRACK_CIN, True)
    plan.shape([[cin[0] - li, ROW_CIN - licon - overhang], [cin[0] + li, ROW_CIN + licon + overhang]], "li1", True)
    b_pin = plan.widen(plan.strap(b[0] - overhang, b_end, ROW_B, True), TRACK_B, True)
    return cin_pin, b_pin, sum_pin


class Reach:
    """Distances (nm) of the dense floorplan, from the rules."""

    def __init__(self, tech):
        rules = tech.rules
        licon = rules["licon_size"] // 2
        self.poly = rules["poly_width"] // 2
        self.li = rules["li_width"] // 2
        self.pad_poly = licon + rules["licon_poly_enclosure"]
        self.pad_li = licon + rules["li_licon_enclosure_end"]
        self.enclosure = licon + rules["diff_licon_enclosure"]
        self.end = licon + rules["licon_gate_space"] + self.poly
        # a pad to the next gate line, across a contact column, and two flat li1 pads in one channel
        self.line = self.pad_poly + rules["poly_space"] + self.poly
        self.contact = rules["licon_size"] + 2 * rules["licon_gate_space"] + rules["poly_width"]
        self.pads = 2 * self.pad_li + rules["li_space"]
        # a pad's centre to a join of COUT_N across its channel
        self.join = self.pad_li + rules["li_space"] + self.li
        # a gate to the next gate past the end of one side's diffusion
        self.past_end = 2 * (self.enclosure + rules["poly_diff_space"] + self.poly)
        # CIN's pad leans away from COUT_N by what the contact pitch leaves past the line reach
        self.lean = self.contact - self.line
        # a lone B pad at a copy's end leans away from A to keep two flat pads apart
        self.b_lean = self.pads - self.contact


def group_rows(copies_plan):
    """The lower and upper rows of the groups."""
    rows = []
    for upper in (False, True):
        halves = copies_plan.half(upper)
        rows.append(Row(GROUP_GATES, GROUP_N_NODES, GROUP_P_NODES,
                        [copies_plan.width_n if half[0] else None for half in halves],
                        [copies_plan.width_p if half[1] else None for half in halves]))
    return rows


@dataclasses.dataclass
class Pad:
    """A poly contact of the groups: its channel, mcon x, the poly it spans, whether met1 leaves it upwards, and the
    x of a licon on each of its lines where it bridges two A gates."""
    upper: bool
    x: int
    left: int
    right: int
    high: bool
    net: str
    lines: tuple = ()


def group_positions(copies_plan, tech, first):
    """Gate and column x of the groups from the first gate at x = first, and their pads.

    A is contacted in the lower channel, B and CIN in the upper, and the B at a copy's end in both, where the lower
    B strap reaches the upper one. A pad beside COUT_N keeps clear of its join across the upper channel."""
    reach = Reach(tech)
    ends = [end_sides(copies_plan, index) for index in range(len(copies_plan.groups))]
    gate_x, columns, roles = [first], [first - reach.end], []
    for index, (_, upper) in enumerate(copies_plan.groups):
        forward = index % 2 == 0
        joined = upper[0]
        cout = 2 * reach.join - reach.lean if joined else reach.pads - reach.lean
        to_cout = reach.join if joined else cout // 2
        steps = [("y", reach.line, None), ("cout", cout, to_cout), ("x", reach.contact, None),
                 ("vgnd", reach.contact, None)]
        names = ["a1", "b2", "cin3", "a4", "b5"]
        if not forward:
            steps = [(kind, pitch, None if near is None else pitch - near) for kind, pitch, near in reversed(steps)]
            names.reverse()
        if index > 0:
            pitch = reach.past_end if ends[index - 1] != ends[index] else reach.contact
            gate_x.append(gate_x[-1] + pitch)
            columns.append(gate_x[-2] + pitch // 2)
        roles.append((index, names[0], forward))
        for (kind, pitch, near), name in zip(steps, names[1:]):
            columns.append(gate_x[-1] + (pitch // 2 if near is None else near))
            gate_x.append(gate_x[-1] + pitch)
            roles.append((index, name, forward))
    columns.append(gate_x[-1] + reach.end)
    return gate_x, columns, group_pads(gate_x, roles, reach)


def end_sides(copies_plan, index):
    """The sides (n, p) with a device in either half of a group, whose change between groups ends a diffusion."""
    lower, upper = copies_plan.groups[index]
    return (lower[0], lower[1], upper[0], upper[1])


def group_pads(gate_x, roles, reach):
    """Pads of the groups; the B or A gates on either side of a boundary between groups share one pad between
    their lines."""
    channels = {"a1": (False,), "a4": (False,), "b2": (True,), "cin3": (True,), "b5": (False, True)}
    nets = {"a1": "A", "a4": "A", "b2": "B", "cin3": "CIN", "b5": "B"}
    pads, shared = [], set()
    for number in range(len(gate_x) - 1):
        if roles[number][0] == roles[number + 1][0]:
            continue
        name = roles[number][1]
        left, right = gate_x[number], gate_x[number + 1]
        # an A bridge keeps a licon on each line, so that an upper gate stays within the shared columns' poly run
        lines = (left, right) if nets[name] == "A" else ()
        for upper in channels[name]:
            pads.append(Pad(upper, (left + right) // 2, left - reach.poly, right + reach.poly, nets[name] == "B",
                            nets[name], lines))
        shared |= {number, number + 1}
    for number, (x, (index, name, forward)) in enumerate(zip(gate_x, roles)):
        if number in shared:
            continue
        away = 1 if forward else -1
        lean = {"cin3": reach.lean, "b5": reach.b_lean}.get(name, 0)
        for upper in channels[name]:
            pads.append(Pad(upper, x + away * lean, x - reach.poly, x + reach.poly, nets[name] == "B", nets[name]))
    return sorted(pads, key=lambda pad: pad.x)


def jumper_resistance(tech):
    """Ohms of the COUT_N jumper between its licons: its poly line and its two poly contacts."""
    rules, resistance = tech.rules, tech.resistance
    length = tech.row["height"] - 2 * (ROW_PAD + rules["licon_size"] // 2)
    return length / rules["poly_width"] * resistance["poly_sheet"] + 2 * resistance["poly_contact"]


def dense(name, copies_plan, tech):
    """The first copy under the sum stage, and groups of two copies past it, one in each half on shared columns."""
    rules, row = tech.rules, tech.row
    reach = Reach(tech)
    grid = tech.grid["met1"]
    tracks = {key: grid["offset"] + number * grid["pitch"] for key, number in
              (("x", TRACK_X), ("low", TRACK_LOW), ("high", TRACK_HIGH), ("cout", TRACK_COUT), ("xp", TRACK_XP))}
    jumper = SUM_COLUMNS[-1] + reach.enclosure + rules["poly_diff_space"] + reach.poly
    first = jumper + reach.poly + rules["poly_diff_space"] + reach.enclosure + reach.end
    gate_x, columns, pads = group_positions(copies_plan, tech, first)
    end = gate_x[-1] + reach.end + reach.enclosure + rules["diff_space"] // 2
    plan = Floorplan(name, tech, -(-end // row["site_width"]))

    total, under, lower, upper = place_rows(plan, copies_plan, gate_x, columns)
    share_columns(plan, total, under, lower, upper, gate_x, jumper)
    a_stub, b_stub = contact_under_sum(plan, reach, tracks)
    cout_pin = strap_cout(plan, reach, jumper, first, a_stub[1], tracks)
    sum_cout = contact_sum_cout(plan, reach, tracks)
    jumper_top = contact_jumper(plan, reach, jumper, tracks)
    cin_pin, b_pin, sum_pin = sum_channel(plan, total, tech, SUM_X[6] + rules["li_licon_enclosure_end"],
                                          SUM_X[5] + rules["li_licon_enclosure_end"],
                                          SUM_COLUMNS[-1] + reach.enclosure)
    cin_stub = plan.stub(SUM_X[6], ROW_CIN, tracks["low"], True)
    stubs = contact_groups(plan, pads, tracks)
    couts = {False: join_couts(plan, [under, lower], False, tracks["cout"]),
             True: join_couts(plan, [upper], True, tracks["cout"])}
    a_pin, a_mcon = pin_a(plan, tracks)

    # bars
    plan.bar([a_mcon, a_stub[0]] + [x for x, upper, net in stubs if net == "A"], tracks["low"], False)
    plan.bar([b_stub] + [x for x, upper, net in stubs if net == "B" and not upper], tracks["high"], False)
    plan.bar(couts[False], tracks["cout"], False)
    plan.bar([cin_stub] + [x for x, upper, net in stubs if net == "CIN"], tracks["low"], True)
    plan.bar([x for x, upper, net in stubs if net == "B" and upper], tracks["high"], True)
    plan.bar([sum_cout, jumper_top] + couts[True], tracks["cout"], True)
    join_inner(plan, total, [under, lower], [upper], tracks)

    label_ports(plan, a_pin, b_pin, cin_pin, cout_pin, sum_pin)
    return plan


def place_rows(plan, copies_plan, gate_x, columns):
    first = copies_plan.first
    total = plan.row(Row(SUM_GATES, SUM_N_NODES, SUM_P_NODES, [W_MIN], [W_MIN]), SUM_X, True, SUM_P_EDGE, SUM_COLUMNS)
    under = plan.row(Row(CARRY_GATES, CARRY_N_NODES, CARRY_P_NODES, [copies_plan.width_n] if first[0] else [],
                         [copies_plan.width_p] if first[1] else []), SUM_X[2:], False)
    lower_row, upper_row = group_rows(copies_plan)
    lower = plan.row(lower_row, gate_x, False, columns=columns)
    upper = plan.row(upper_row, gate_x, True, columns=columns)
    return total, under, lower, upper


def share_columns(plan, total, under, lower, upper, gate_x, jumper):
    """Gate lines through the VPWR rail: the carry under the sum on the sum's gates, each group's lower copy on its
    upper copy's gates, and the COUT_N jumper in the diffusion gap between the sum and the groups."""
    height = plan.height
    sum_bottom = height - total["lines"][0][1][1]
    reach = ROW_PAD - plan.tech.rules["licon_size"] // 2 - plan.tech.rules["licon_poly_enclosure_end"]
    for index, x in enumerate(SUM_X[2:]):
        plan.line(x, min(under["lines"][index][0][1], reach), sum_bottom)
    for index, x in enumerate(gate_x):
        plan.line(x, min(lower["lines"][index][0][1], reach), height - min(upper["lines"][index][0][1], reach))
    plan.line(jumper, ROW_PAD, height - ROW_PAD)


def contact_under_sum(plan, reach, tracks):
    """The first copy's B gate and the sum's A bridge, contacted in the lower channel; returns their stubs' x."""
    b_x = SUM_X[2]
    plan.pad(b_x, ROW_PAD, False, b_x - reach.poly, b_x + reach.poly)
    b_stub = plan.stub(b_x, plan.high_mcon(tracks["low"]), tracks["high"], False)
    a_x = b_x + reach.pad_li + plan.tech.rules["li_space"] + reach.pad_li
    plan.pad(a_x, ROW_PAD, False, SUM_X[3] - reach.poly, SUM_X[4] + reach.poly)
    a_stub = plan.stub(a_x, ROW_PAD, tracks["low"], False)
    return (a_stub, a_x), b_stub


def strap_cout(plan, reach, jumper, first, a_x, tracks):
    """An li1 strap along the lower channel from the first copy's COUT_N join to the jumper, which is the COUT_N
    pin; the jumper's pad leans off the first group's A pad."""
    rules = plan.tech.rules
    start = a_x + reach.pad_li + rules["li_space"] + reach.li
    lean = max(0, jumper + 2 * reach.pad_li + rules["li_space"] - first)
    plan.pad(jumper - lean, ROW_PAD, False, jumper - reach.poly, jumper + reach.poly)
    column = SUM_COLUMNS[6]
    plan.shape([[column - reach.li, ROW_PAD - reach.li], [column + reach.li, tracks["cout"] + reach.li]], "li1", False)
    strap = plan.strap(start, jumper - lean + reach.pad_li - reach.li, ROW_PAD)
    return plan.widen(strap, TRACK_CIN)


def contact_sum_cout(plan, reach, tracks):
    """The sum's COUT_N gate, contacted in the upper channel clear of SUM_N's join and of its access points."""
    rules = plan.tech.rules
    half = rules["mcon_size"] // 2
    x = SUM_COLUMNS[1] - (half + rules["met1_mcon_enclosure_end"]) - rules["met1_space"] - (half + rules["met1_mcon_enclosure"])
    plan.pad(x, ROW_SUM_COUT, True, x - reach.pad_poly, SUM_X[0] + reach.poly, tall=True)
    licon = rules["licon_size"] // 2
    enclosure = rules["npc_licon_enclosure"]
    plan.npc(x - licon - enclosure, x + licon + enclosure, plan.tech.row["npc"][0], ROW_SUM_COUT + licon + enclosure,
             True)
    return plan.stub(x, ROW_SUM_COUT, tracks["cout"], True, narrow=True)


def contact_jumper(plan, reach, jumper, tracks):
    """The jumper's upper contact, with COUT_N's met1 leaving it upwards above the CIN strap."""
    plan.pad(jumper, ROW_PAD, True, jumper - reach.poly, jumper + reach.poly, tall=True)
    top = ROW_PAD + reach.pad_li - plan.tech.rules["mcon_size"] // 2
    return plan.stub(jumper, top, tracks["cout"], True)


def contact_groups(plan, pads, tracks):
    """Pads of the groups and their met1 to the strap of their net; returns (x, upper, net) of each."""
    stubs = []
    for pad in pads:
        if pad.lines:
            boxes = [plan.pad(x, ROW_PAD, pad.upper, pad.left, pad.right) for x in pad.lines]
            plan.shape([boxes[0][0], boxes[-1][1]], "li1", pad.upper)
        else:
            plan.pad(pad.x, ROW_PAD, pad.upper, pad.left, pad.right)
        if pad.high:
            plan.stub(pad.x, plan.high_mcon(tracks["low"]), tracks["high"], pad.upper)
        else:
            plan.stub(pad.x, ROW_PAD, tracks["low"], pad.upper)
        stubs.append((pad.x, pad.upper, pad.net))
    return stubs


def join_couts(plan, stages, upper, track):
    """COUT_N of each column: its islands joined across the channel where it has an nMOS, and an mcon on the COUT_N
    track; returns the mcons' x."""
    li = plan.tech.rules["li_width"] // 2
    half = plan.tech.rules["mcon_size"] // 2
    found = {}
    for stage in stages:
        for node, box in stage["islands"].values():
            if node == "COUT_N":
                found.setdefault((box[0][0] + box[1][0]) // 2, []).append(box)
    for x, boxes in found.items():
        low = min(box[0][1] for box in boxes)
        high = max(max(box[1][1] for box in boxes), track + half)
        plan.shape([[x - li, low], [x + li, high]], "li1", upper)
        plan.via_pad(x, track, upper)
    return sorted(found)


def pin_a(plan, tracks):
    """A's pin in the free lower half under the sum's first gates, on two li1 tracks, joined to the A strap."""
    rules = plan.tech.rules
    half = rules["mcon_size"] // 2
    left, right = plan.li_track(0), plan.li_track(1)
    box = [[left - half, tracks["low"] - half], [right + half, tracks["cout"] + half]]
    plan.shape(box, "li1", False)
    x = (left + right) // 2
    plan.via_pad(x, tracks["low"], False)
    return box, x


def join_inner(plan, total, lower, upper, tracks):
    """x and xp of each half on met1, and the sum's z and zp."""
    for node, outward in (("z", -1), ("zp", 1)):
        plan.met1_join([box for one, box in total["islands"].values() if one == node], True, outward)
    for stages, half in ((lower, False), (upper, True)):
        for node, track in (("x", tracks["x"]), ("xp", tracks["xp"])):
            boxes = [box for stage in stages for one, box in stage["islands"].values() if one == node]
            if boxes:
                xs = plan.islands_to(boxes, track, half)
                plan.bar(xs, track, half)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of a mirror adder")
    parser.add_argument("--k-c1", type=float, default=1.0)
    parser.add_argument("--k-c2", type=float, default=1.0)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        path = generate(args.k_c1, args.k_c2).write(args.out)
    except TechError as error:
        sys.exit(f"abr_fa_cmc: {error}")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
