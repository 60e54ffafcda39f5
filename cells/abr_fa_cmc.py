import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cells.stages import W_MIN, Layout  # noqa: E402
from tech import Tech, TechError  # noqa: E402
from tech.templates import contact_column  # noqa: E402

# the carry stage sits in the lower half and the sum stage in the upper half; gates 0 to 4 run through both
CARRY_NODES = ["x", "COUT_N", None, "GND", "x", "GND"]
SUM_NODES = ["z", "GND", "z", "GND", None, None, "SUM_N", "z"]
GATES = ["CIN", "B", "A", "A", "B", "CIN", "COUT_N"]
# centre distance before each element, from column 0: gate, column, gate, ... in nm
STEPS = [230, 240, 240, 230, 230, 230, 230, 230, 230, 240, 240, 460, 230, 230]
ORIGIN = 270
# the lower band holds two rows of contacts, A's below the carry output's, so the carry pMOS starts higher
CARRY_P_BOTTOM = 1820
COUT_ROW = 1500

K_LOW, K_HIGH, K_STEP = 1.0, 10.0, 0.5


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


def widths(k_c1, k_c2, tech):
    """Finger widths (nm) of the carry nMOS and pMOS, one finger for each device."""
    wn, wp = round(k_c1 * W_MIN), round(k_c2 * W_MIN)
    limit_n = tech.row["nmos_band"][1] - tech.row["nmos_band"][0]
    limit_p = tech.row["pmos_band"][1] - CARRY_P_BOTTOM
    if wn > limit_n or wp > limit_p:
        raise TechError(f"K_C1 = {k_c1:g} and K_C2 = {k_c2:g} need carry devices of {wn} and {wp} nm, past the "
                        f"single-finger limits of {limit_n} and {limit_p} nm; carry devices in several fingers are "
                        f"not drawn yet")
    return wn, wp


def positions():
    """x of columns 0 to 7 and gates 0 to 6, in nm from the cell's left edge."""
    xs, x = [], ORIGIN
    xs.append(x)
    for step in STEPS:
        x += step
        xs.append(x)
    return xs[0::2], xs[1::2]


def generate(k_c1=1.0, k_c2=1.0, tech=None):
    k_c1, k_c2 = check_k("K_C1", k_c1), check_k("K_C2", k_c2)
    tech = tech or Tech()
    rules, row = tech.rules, tech.row
    wn, wp = widths(k_c1, k_c2, tech)
    columns, gates = positions()
    enclosure = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
    end = columns[-1] + enclosure + rules["diff_space"] // 2
    sites = -(-end // row["site_width"])
    layout = Layout(name_of(k_c1, k_c2), tech, sites)
    height, half = row["height"], row["half"]
    licon = rules["licon_size"] // 2
    li_end = rules["li_licon_enclosure_end"]
    endcap = rules["poly_endcap"]

    def mirror(y):
        return height - y

    # diffusion, lower frame for both halves
    carry_n = (row["nmos_band"][1] - wn, row["nmos_band"][1])
    carry_p = (CARRY_P_BOTTOM, CARRY_P_BOTTOM + wp)
    sum_n = (row["nmos_band"][1] - W_MIN, row["nmos_band"][1])
    row1, row2 = 1175, 1610
    sum_p = (1935, 1935 + W_MIN)
    for (low, high), count, upper in ((carry_n, 5, False), (carry_p, 5, False), (sum_n, 7, True), (sum_p, 7, True)):
        layout.shape([[columns[0] - enclosure, low], [columns[count] + enclosure, high]], "diff", upper)

    # gates 0 to 4 through both halves, 5 in the sum stage, 6 from the lower band up through the sum stage
    poly = rules["poly_width"] // 2
    lowest = carry_n[0] - endcap
    highest = mirror(sum_n[0] - endcap)
    for index in range(5):
        layout.shape([[gates[index] - poly, lowest], [gates[index] + poly, highest]], "poly", False)
    layout.shape([[gates[5] - poly, mirror(sum_p[1] + endcap)], [gates[5] + poly, highest]], "poly", False)
    band = row["gate_contact"]
    pad_y = (band[0] + band[1]) // 2
    layout.shape([[gates[6] - poly, COUT_ROW], [gates[6] + poly, highest]], "poly", False)

    def pad(x, y, upper, net=None):
        """Poly contact at (x, y): licon, poly pad and li pad; returns the li pad."""
        layout.shape([[x - licon, y - licon], [x + licon, y + licon]], "licon", upper)
        side, tall = licon + rules["licon_poly_enclosure"], licon + rules["licon_poly_enclosure_end"]
        layout.shape([[x - side, y - tall], [x + side, y + tall]], "poly", upper)
        box = [[x - licon, y - licon - li_end], [x + licon, y + licon + li_end]]
        layout.shape(box, "li1", upper)
        return box

    def mcon(x, y, upper):
        half_mcon = rules["mcon_size"] // 2
        layout.shape([[x - half_mcon, y - half_mcon], [x + half_mcon, y + half_mcon]], "mcon", upper)

    def bar(x0, x1, y, upper):
        half_mcon = rules["mcon_size"] // 2
        layout.shape([[x0 - half_mcon - 60, y - half_mcon - 30], [x1 + half_mcon + 60, y + half_mcon + 30]], "met1", upper)

    def islands(nodes, n_range, p_range, upper, supply_n, supply_p):
        """Licons and li of each diffusion column; {node: (x, n mcon y, p mcon y)} of the nodes to join."""
        found = {}
        for index, node in enumerate(nodes):
            if node is None:
                continue
            x = columns[index]
            boxes = {}
            for side, (low, high) in (("n", n_range), ("p", p_range)):
                cuts = contact_column(tech, x, low, high)
                for cut in cuts:
                    layout.shape(cut, "licon", upper)
                boxes[side] = (cuts[0][0][1] - li_end, cuts[-1][1][1] + li_end, (cuts[0][0][1] + cuts[-1][1][1]) // 2)
            n_low, n_high, n_mid = boxes["n"]
            p_low, p_high, p_mid = boxes["p"]
            if node == "GND":
                layout.shape([[x - licon, 0], [x + licon, n_high]], "li1", upper)
                layout.shape([[x - licon, p_low], [x + licon, half]], "li1", upper)
            elif node in ("COUT_N", "SUM_N"):
                layout.shape([[x - licon, n_low], [x + licon, p_high]], "li1", upper)
                found.setdefault(node, []).append((x, n_low, p_high))
            else:
                layout.shape([[x - licon, n_low], [x + licon, n_high]], "li1", upper)
                layout.shape([[x - licon, p_low], [x + licon, p_high]], "li1", upper)
                found.setdefault(node, []).append((x, n_mid, p_mid))
        return found

    carry = islands(CARRY_NODES, carry_n, carry_p, False, "VGND", "VPWR")
    total = islands(SUM_NODES, sum_n, sum_p, True, "VGND", "VPWR")

    # inner nodes of each stage joined on met1 over their own diffusion, the n side and the p side apart
    for found, upper in ((carry, False), (total, True)):
        node = "x" if not upper else "z"
        points = found[node]
        for x, n_mid, p_mid in points:
            mcon(x, n_mid, upper)
            mcon(x, p_mid, upper)
        xs = [point[0] for point in points]
        bar(min(xs), max(xs), points[0][1], upper)
        bar(min(xs), max(xs), points[0][2], upper)

    # lower band: A on the bridge of its two gates, and above it the carry output running to the COUT_N gate
    bridge_y = (pad_y - licon - rules["licon_poly_enclosure_end"], pad_y + licon + rules["licon_poly_enclosure_end"])
    layout.shape([[gates[2] - poly, bridge_y[0]], [gates[3] + poly, bridge_y[1]]], "poly", False)
    layout.shape([[columns[3] - licon, pad_y - licon], [columns[3] + licon, pad_y + licon]], "licon", False)
    a_pad = [[columns[3] - licon - li_end, pad_y - licon], [columns[3] + licon + li_end, pad_y + licon]]
    layout.shape(a_pad, "li1", False)
    cout_x = carry["COUT_N"][0][0]
    pad(gates[6], COUT_ROW, False)
    layout.shape([[cout_x - licon, COUT_ROW - licon], [gates[6] + licon, COUT_ROW + licon]], "li1", False)
    layout.shape([[0, row["npc"][0]], [sites * row["site_width"], COUT_ROW + licon + 100]], "npc", False)

    # inputs in the sum stage's channel: CIN on the first row, B on the second
    cin = [pad(gates[0], row1, True), pad(gates[5], row1, True)]
    b = [pad(gates[1], row2, True), pad(gates[4], row2, True)]
    for x in (gates[0], gates[5]):
        mcon(x, row1, True)
    bar(gates[0], gates[5], row1, True)
    for x in (gates[1], gates[4]):
        mcon(x, row2, True)
    bar(gates[1], gates[4], row2, True)

    # npc over every poly contact
    npc_low = layout.tech.row["npc"][0]
    layout.shape([[0, npc_low], [sites * row["site_width"], row2 + licon + 100 + 5]], "npc", True)

    # ports
    layout.label("A", a_pad, "li1", False)
    layout.label("B", b[0], "li1", True)
    layout.label("CIN", cin[0], "li1", True)
    x, low, high = carry["COUT_N"][0]
    layout.label("COUT_N", [[x - licon, low], [x + licon, high]], "li1", False)
    x, low, high = total["SUM_N"][0]
    layout.label("SUM_N", [[x - licon, low], [x + licon, high]], "li1", True)
    layout.supplies()
    return layout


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
