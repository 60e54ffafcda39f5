import argparse
import fractions
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cells.adder_rows import Floorplan, Row, chain_x, end_distance  # noqa: E402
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

# carry chain past the sum: G A y B COUT_N CIN x A G B x
# The chain starts with A, so that the sum's A bridge reaches it on poly.
CHAIN_GATES = ["A", "B", "CIN", "A", "B"]
CHAIN_N_NODES = ["VGND", None, "COUT_N", "x", "VGND", "x"]
CHAIN_P_NODES = ["VPWR", None, "COUT_N", "xp", "VPWR", "xp"]

# channel rows (y in the frame of each half)
ROW_A, ROW_COUT = 1190, 1530
ROW_CIN, ROW_B, ROW_A_UPPER = 1160, 1615, 660
# single lower row of the chain floorplan, with COUT_N on li1 over A on poly
ROW_CHAIN = 1190
# hd tracks that the B, CIN and upper A straps are widened across
# Their pads stay off these tracks, because pads on neighbouring tracks would break the poly spacing.
TRACK_CIN, TRACK_B, TRACK_A_UPPER = 1190, 1530, 510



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


def widths(k_c1, k_c2, tech):
    """Finger widths (nm) of the carry nMOS and pMOS, and whether one copy fits under the sum stage.

    Each finger is a copy of the carry network. A chain of copies takes the whole pMOS band."""
    band_n, band_p = tech.row["nmos_band"], tech.row["pmos_band"]
    total_n, total_p = round(k_c1 * W_MIN), round(k_c2 * W_MIN)
    compact = total_n <= band_n[1] - band_n[0] and total_p <= band_p[1] - CARRY_P_EDGE
    limit_p = band_p[1] - (CARRY_P_EDGE if compact else band_p[0])
    return (fingers(total_n, band_n[1] - band_n[0], "a carry nMOS"), fingers(total_p, limit_p, "a carry pMOS"),
            compact)


def generate(k_c1=1.0, k_c2=1.0, tech=None):
    k_c1, k_c2 = check_k("K_C1", k_c1), check_k("K_C2", k_c2)
    tech = tech or Tech()
    rules, row = tech.rules, tech.row
    widths_n, widths_p, compact = widths(k_c1, k_c2, tech)
    if compact:
        carry = Row(CARRY_GATES, CARRY_N_NODES, CARRY_P_NODES, widths_n, widths_p)
    else:
        carry = Row(CHAIN_GATES, CHAIN_N_NODES, CHAIN_P_NODES, widths_n, widths_p)
    # a chain of copies starts past the sum stage, so that its gates can rise into the free upper half
    enclosure = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
    rise = SUM_COLUMNS[-1] + enclosure + rules["poly_diff_space"] + rules["poly_width"] // 2
    # The chain's first A strap must keep the li1 spacing to the sum's last column.
    rise = max(rise, SUM_COLUMNS[-1] + rules["li_width"] + rules["li_space"] + rules["li_licon_enclosure_end"])
    carry_x = SUM_X[2:] if compact else chain_x(tech, carry, rise)
    end = carry_x[-1] + end_distance(tech) + enclosure + rules["diff_space"] // 2
    sites = max(-(-end // row["site_width"]), 8)
    plan = Floorplan(name_of(k_c1, k_c2), tech, sites)
    height = row["height"]
    width = sites * row["site_width"]
    poly = rules["poly_width"] // 2
    li = rules["li_width"] // 2
    licon = rules["licon_size"] // 2
    pad = licon + rules["licon_poly_enclosure_end"]
    overhang = rules["li_licon_enclosure_end"]

    # stage rows
    total = plan.row(Row(SUM_GATES, SUM_N_NODES, SUM_P_NODES, [W_MIN], [W_MIN]), SUM_X, True, SUM_P_EDGE, SUM_COLUMNS)
    stage = plan.row(carry, carry_x, False, CARRY_P_EDGE if compact else None)
    sum_bottom = height - total["lines"][0][1][1]

    def rising(index):
        return stage["lines"][index][1][1]

    # lines through the VPWR rail: shared gates where the carry sits under the sum, A and COUT_N otherwise
    descending = [0, 3, 4] if not compact else [0]
    if compact:
        for index in range(len(carry_x)):
            plan.line(carry_x[index], rising(index), sum_bottom)
    for index in descending:
        low = ROW_COUT - pad if index == 0 else ROW_CHAIN - poly
        plan.line(SUM_X[index], low, sum_bottom)

    # A: bridge of the two A gates of the sum, which runs on to the chain's first gate under the COUT_N strap
    a_x = SUM_COLUMNS[4]
    if compact:
        plan.contact(a_x, ROW_A, poly_left=SUM_X[3] - poly, poly_right=SUM_X[4] + poly)
        a_pin = plan.strap(a_x - overhang, plan.second_track(a_x - overhang), ROW_A)
    else:
        plan.shape([[SUM_X[3] - poly, ROW_CHAIN - poly], [carry_x[0] + poly, ROW_CHAIN + poly]], "poly", False)
        plan.contact(a_x, ROW_CHAIN, poly_left=SUM_X[3] - poly, poly_right=SUM_X[4] + poly)
        plan.strap(a_x - overhang, a_x + overhang, ROW_CHAIN)

    # COUT_N: the sum's COUT_N gate comes down to a strap that runs past every carry output
    plan.contact(SUM_X[0], ROW_COUT)
    couts = [box for key, (node, box) in stage["islands"].items() if node == "COUT_N"]
    cout_x = sorted({(box[0][0] + box[1][0]) // 2 for box in couts})
    if compact:
        row_cout = ROW_COUT
        cout_pin = plan.strap(SUM_X[0] - overhang, cout_x[-1], ROW_COUT)
        plan.npc(0, width, row["npc"][0], ROW_COUT + licon + rules["npc_licon_enclosure"])
    else:
        # step down to the chain's row
        row_cout = ROW_CHAIN
        step = stage["columns"][0] - rules["li_width"] - rules["li_space"]
        cout_pin = plan.strap(SUM_X[0] - overhang, step, ROW_COUT)
        plan.shape([[step - li, ROW_CHAIN - li], [step + li, ROW_COUT + li]], "li1", False)
        plan.strap(step, cout_x[-1], ROW_CHAIN)
        plan.npc(0, width, row["npc"][0], ROW_CHAIN + licon + rules["npc_licon_enclosure"])
        plan.npc(0, step, row["npc"][0], ROW_COUT + licon + rules["npc_licon_enclosure"])
    for x in cout_x:
        boxes = [box for box in couts if (box[0][0] + box[1][0]) // 2 == x]
        low = min([box[1][1] for box in boxes if box[1][1] < row_cout] + [row_cout])
        high = max([box[0][1] for box in boxes if box[0][1] > row_cout] + [row_cout])
        plan.shape([[x - li, min(low, row_cout)], [x + li, high]], "li1", False)

    # CIN and B on the two rows of the sum's channel
    cin = [SUM_X[1], SUM_X[6]]
    b = [SUM_X[2], SUM_X[5]]
    for x in cin:
        plan.contact(x, ROW_CIN, True)
    for x in b:
        plan.contact(x, ROW_B, True)
    plan.npc(0, width, row["npc"][0], ROW_B + licon + rules["npc_licon_enclosure"], True)

    # SUM_N: its two islands joined across the channel
    sum_islands = [box for node, box in total["islands"].values() if node == "SUM_N"]
    x = SUM_COLUMNS[1]
    plan.shape([[x - li, min(box[1][1] for box in sum_islands)], [x + li, max(box[0][1] for box in sum_islands)]],
               "li1", True)
    sum_pin = [[x - li, min(box[0][1] for box in sum_islands)], [x + li, max(box[1][1] for box in sum_islands)]]

    # chain gates up to their rows in the upper half
    if not compact:
        gates = stage["gates"]
        upper_rows = {"A": ROW_A_UPPER, "B": ROW_B, "CIN": ROW_CIN}
        index = 0
        while index < len(gates):
            net = gates[index]
            if net is None:
                index += 1
                continue
            group = [index]
            while group[-1] + 1 < len(gates) and gates[group[-1] + 1] == net:
                group.append(group[-1] + 1)
            y = upper_rows[net]
            for member in group:
                plan.line(carry_x[member], rising(member), height - y + pad)
            centre = (carry_x[group[0]] + carry_x[group[-1]]) // 2
            plan.contact(centre, y, True, poly_left=carry_x[group[0]] - poly, poly_right=carry_x[group[-1]] + poly)
            index = group[-1] + 1
        last = {net: max(carry_x[i] for i, one in enumerate(gates) if one == net) for net in upper_rows}
        first_a = min(carry_x[i] for i, one in enumerate(gates) if one == "A")
        a_pin = plan.widen(plan.strap(first_a - overhang, last["A"] + overhang, ROW_A_UPPER, True), TRACK_A_UPPER, True)
        enclosure = rules["npc_licon_enclosure"]
        plan.npc(SUM_COLUMNS[-1] + licon + rules["licon_npc_space"], width, ROW_A_UPPER - licon - enclosure,
                 ROW_B + licon + enclosure, True)
        cin_end, b_end = last["CIN"] + overhang, last["B"] + overhang
    else:
        cin_end, b_end = cin[-1] + overhang, b[-1] + overhang

    # C2's contact stands beside SUM_N's column, so its li1 reaches up and down instead of left
    cin_pin = plan.widen(plan.strap(cin[0], cin_end, ROW_CIN, True), TRACK_CIN, True)
    plan.shape([[cin[0] - li, ROW_CIN - licon - overhang], [cin[0] + li, ROW_CIN + licon + overhang]], "li1", True)
    b_pin = plan.widen(plan.strap(b[0] - overhang, b_end, ROW_B, True), TRACK_B, True)

    # inner nodes on met1, each on the track beside its islands away from the channel
    for found, upper in ((total, True), (stage, False)):
        for node, outward in (("z" if upper else "x", -1), ("zp" if upper else "xp", 1)):
            plan.met1_join([box for one, box in found["islands"].values() if one == node], upper, outward)

    # ports
    plan.label("A", a_pin, "li1", not compact)
    plan.label("B", b_pin, "li1", True)
    plan.label("CIN", cin_pin, "li1", True)
    plan.label("COUT_N", cout_pin, "li1", False)
    plan.label("SUM_N", sum_pin, "li1", True)
    plan.supplies()
    return plan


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
