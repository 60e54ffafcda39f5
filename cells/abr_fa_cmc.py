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
# carry copies for the second and later fingers stand past the sum stage
COPY_START = 4550
COPY_PITCH = 2990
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


def fingers(total, limit, what):
    """Widths (nm) of the fingers that carry total nm, none wider than limit nor below W_min, on the 5 nm grid.

    The fingers are equal where the grid allows it; otherwise some are 5 nm wider than the rest."""
    count = -(-total // limit)
    base, extra = divmod(total // 5, count)
    widths = [5 * (base + (index < extra)) for index in range(count)]
    if total % 5 or min(widths) < W_MIN:
        raise TechError(f"{what} of {total} nm cannot be split into fingers of {W_MIN} to {limit} nm on the 5 nm grid")
    return widths


def widths(k_c1, k_c2, tech):
    """Finger widths (nm) of the carry nMOS and pMOS; each finger is a copy of the carry network."""
    limit_n = tech.row["nmos_band"][1] - tech.row["nmos_band"][0]
    limit_p = tech.row["pmos_band"][1] - CARRY_P_BOTTOM
    return (fingers(round(k_c1 * W_MIN), limit_n, "a carry nMOS"),
            fingers(round(k_c2 * W_MIN), limit_p, "a carry pMOS"))


def positions():
    """x of columns 0 to 7 and gates 0 to 6, in nm from the cell's left edge."""
    xs, x = [], ORIGIN
    xs.append(x)
    for step in STEPS:
        x += step
        xs.append(x)
    return xs[0::2], xs[1::2]


def copy_columns(copy, columns, gates):
    """x of the six columns and five gates of carry copy number copy."""
    if copy == 0:
        return columns[:6], gates[:5]
    shift = COPY_START + (copy - 1) * COPY_PITCH - columns[0]
    return [x + shift for x in columns[:6]], [x + shift for x in gates[:5]]


def generate(k_c1=1.0, k_c2=1.0, tech=None):
    k_c1, k_c2 = check_k("K_C1", k_c1), check_k("K_C2", k_c2)
    tech = tech or Tech()
    rules, row = tech.rules, tech.row
    widths_n, widths_p = widths(k_c1, k_c2, tech)
    count_n, count_p = len(widths_n), len(widths_p)
    copies = max(count_n, count_p)
    columns, gates = positions()
    enclosure = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
    last = copy_columns(copies - 1, columns, gates)[0][-1] if copies > 1 else columns[-1]
    end = last + enclosure + rules["diff_space"] // 2
    sites = -(-end // row["site_width"])
    layout = Layout(name_of(k_c1, k_c2), tech, sites)
    height, half = row["height"], row["half"]
    licon = rules["licon_size"] // 2
    li_end = rules["li_licon_enclosure_end"]
    endcap = rules["poly_endcap"]
    poly = rules["poly_width"] // 2

    def mirror(y):
        return height - y

    sum_n = (row["nmos_band"][1] - W_MIN, row["nmos_band"][1])
    row1, row2 = 1175, 1610
    sum_p = (1935, 1935 + W_MIN)
    band = row["gate_contact"]
    pad_y = (band[0] + band[1]) // 2
    tall = licon + rules["licon_poly_enclosure_end"]

    def pad(x, y, upper):
        """Poly contact at (x, y): licon, poly pad and li pad; returns the li pad."""
        layout.shape([[x - licon, y - licon], [x + licon, y + licon]], "licon", upper)
        side = licon + rules["licon_poly_enclosure"]
        layout.shape([[x - side, y - tall], [x + side, y + tall]], "poly", upper)
        box = [[x - licon, y - licon - li_end], [x + licon, y + licon + li_end]]
        layout.shape(box, "li1", upper)
        return box

    def mcon(x, y, upper):
        half_mcon = rules["mcon_size"] // 2
        layout.shape([[x - half_mcon, y - half_mcon], [x + half_mcon, y + half_mcon]], "mcon", upper)

    def bar(x0, x1, y, upper, y1=None):
        half_mcon = rules["mcon_size"] // 2
        top = y if y1 is None else y1
        layout.shape([[x0 - half_mcon - 60, y - half_mcon - 30], [x1 + half_mcon + 60, top + half_mcon + 30]], "met1", upper)

    def islands(nodes, xs, n_range, p_range, upper, found):
        """Licons and li of each diffusion column; adds (x, n mcon y, p mcon y) of the nodes to join to found."""
        for x, node in zip(xs, nodes):
            if node is None:
                continue
            boxes = {}
            for side, span in (("n", n_range), ("p", p_range)):
                if span is None:
                    continue
                cuts = contact_column(tech, x, *span)
                for cut in cuts:
                    layout.shape(cut, "licon", upper)
                boxes[side] = (cuts[0][0][1] - li_end, cuts[-1][1][1] + li_end, (cuts[0][0][1] + cuts[-1][1][1]) // 2)
            n_low, n_high, n_mid = boxes.get("n", (None, None, None))
            p_low, p_high, p_mid = boxes.get("p", (None, None, None))
            if node == "GND":
                if "n" in boxes:
                    layout.shape([[x - licon, 0], [x + licon, n_high]], "li1", upper)
                if "p" in boxes:
                    layout.shape([[x - licon, p_low], [x + licon, half]], "li1", upper)
            elif node in ("COUT_N", "SUM_N"):
                low = n_low if "n" in boxes else COUT_ROW - licon
                high = p_high if "p" in boxes else COUT_ROW + licon
                layout.shape([[x - licon, low], [x + licon, high]], "li1", upper)
                found.setdefault(node, []).append((x, low, high))
            else:
                for side in boxes:
                    box_low, box_high, middle = boxes[side]
                    layout.shape([[x - licon, box_low], [x + licon, box_high]], "li1", upper)
                    found.setdefault(f"{node}_{side}", []).append((x, middle))
        return found

    # carry copies in the lower half; the first lies under the sum stage, its gates running up through it
    carry = {}
    a_pads = []
    for copy in range(copies):
        xs, gs = copy_columns(copy, columns, gates)
        has_n, has_p = copy < count_n, copy < count_p
        carry_n = (row["nmos_band"][1] - widths_n[copy], row["nmos_band"][1]) if has_n else None
        carry_p = (CARRY_P_BOTTOM, CARRY_P_BOTTOM + widths_p[copy]) if has_p else None
        spans = [span for span in (carry_n, carry_p) if span]
        for low, high in spans:
            layout.shape([[xs[0] - enclosure, low], [xs[5] + enclosure, high]], "diff", False)
        islands(CARRY_NODES, xs, carry_n, carry_p, False, carry)
        bottom = min([low - endcap for low, _ in spans] + [pad_y - tall])
        top = max([high + endcap for _, high in spans] + [pad_y + tall])
        if copy == 0:
            top = mirror(sum_n[0] - endcap)
            for x in gs:
                layout.shape([[x - poly, bottom], [x + poly, top]], "poly", False)
        else:
            reach = {"CIN": mirror(row1 - tall), "B": mirror(row2 - tall), "A": top}
            for x, net in zip(gs, GATES[:5]):
                layout.shape([[x - poly, bottom], [x + poly, reach[net]]], "poly", False)
            pad(gs[0], row1, True)
            mcon(gs[0], row1, True)
            for x in (gs[1], gs[4]):
                pad(x, row2, True)
                mcon(x, row2, True)

        # A on the bridge of its two gates in the lower band
        layout.shape([[gs[2] - poly, pad_y - tall], [gs[3] + poly, pad_y + tall]], "poly", False)
        layout.shape([[xs[3] - licon, pad_y - licon], [xs[3] + licon, pad_y + licon]], "licon", False)
        a_pads.append([[xs[3] - licon - li_end, pad_y - licon], [xs[3] + licon + li_end, pad_y + licon]])
        layout.shape(a_pads[-1], "li1", False)

    # sum stage in the upper half
    for low, high in (sum_n, sum_p):
        layout.shape([[columns[0] - enclosure, low], [columns[7] + enclosure, high]], "diff", True)
    highest = mirror(sum_n[0] - endcap)
    layout.shape([[gates[5] - poly, mirror(sum_p[1] + endcap)], [gates[5] + poly, highest]], "poly", False)
    layout.shape([[gates[6] - poly, COUT_ROW], [gates[6] + poly, highest]], "poly", False)
    total = islands(SUM_NODES, columns, sum_n, sum_p, True, {})

    # inner nodes joined on met1 over their own diffusion, the n side and the p side apart
    for found, node, upper in ((carry, "x", False), (total, "z", True)):
        for side in ("n", "p"):
            points = found[f"{node}_{side}"]
            for x, middle in points:
                mcon(x, middle, upper)
            ys = [middle for _, middle in points]
            bar(min(x for x, _ in points), max(x for x, _ in points), min(ys), upper, max(ys))

    # carry output: li in the lower band through every copy's output column to the COUT_N gate
    couts = [x for x, _, _ in carry["COUT_N"]]
    pad(gates[6], COUT_ROW, False)
    layout.shape([[min(couts) - licon, COUT_ROW - licon], [max(couts + [gates[6]]) + licon, COUT_ROW + licon]], "li1", False)
    layout.shape([[0, row["npc"][0]], [sites * row["site_width"], COUT_ROW + licon + 100]], "npc", False)
    if copies > 1:
        for box in a_pads:
            mcon((box[0][0] + box[1][0]) // 2, pad_y, False)
        bar(columns[3], copy_columns(copies - 1, columns, gates)[0][3], pad_y, False)

    # CIN on the first row of the sum stage's channel, B on the second, each joined on met1
    cin = [pad(gates[0], row1, True), pad(gates[5], row1, True)]
    b = [pad(gates[1], row2, True), pad(gates[4], row2, True)]
    far = copy_columns(copies - 1, columns, gates)[1]
    for x in (gates[0], gates[5]):
        mcon(x, row1, True)
    bar(gates[0], max(gates[5], far[0]), row1, True)
    for x in (gates[1], gates[4]):
        mcon(x, row2, True)
    bar(gates[1], max(gates[4], far[4]), row2, True)
    layout.shape([[0, row["npc"][0]], [sites * row["site_width"], row2 + licon + 100 + 5]], "npc", True)

    # ports
    layout.label("A", a_pads[0], "li1", False)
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
