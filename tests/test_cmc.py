import fractions
import pathlib
import subprocess

import gdstk
import numpy as np
import pytest

from abrisk import layout_figures
from cells import abr_fa_cmc, cmc_grid, schematic
from cells.adder_rows import Row
from tech import Tech, TechError
from conftest import approx

ROOT = pathlib.Path(__file__).resolve().parents[1]


def carry_gates(path):
    """Gate heights (um) of the carry nMOS and pMOS in both halves, and of the sum stage's nMOS and pMOS."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    diffusion = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (65, 20)]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (66, 20)]
    rows = {"carry_n": [], "carry_p": [], "sum_p": [], "sum_n": []}
    for region in diffusion:
        (left, bottom), _ = region.bounding_box()
        nmos = bottom < 1.0 or bottom > 4.4
        stage = "sum" if bottom > 2.72 and left < SUM_END else "carry"
        for gate in gdstk.boolean(region, poly, "and"):
            rows[f"{stage}_{'n' if nmos else 'p'}"].append(round(float(np.ptp(gate.points[:, 1])), 3))
    return rows


# right end (um) of the sum stage's diffusion
SUM_END = 3.54


def test_library_cell_builds(tmp_path):
    abr_fa_cmc.main(["--out", str(tmp_path)])
    cell = gdstk.read_gds(str(tmp_path / "abr_fa_cmc_1.gds")).top_level()[0]
    assert sorted(label.text for label in cell.labels) == sorted(
        ["A", "B", "CIN", "COUT_N", "SUM_N", "VGND", "VGND", "VNB", "VPB", "VPWR"])


def test_largest_k_builds(tmp_path):
    path = abr_fa_cmc.generate(10.0, 10.0).write(tmp_path)
    assert gdstk.read_gds(str(path)).top_level()[0].name == "abr_fa_cmc_k10p0_k10p0"


@pytest.mark.parametrize("k_c1, k_c2", [(1.0, 1.0), (1.5, 1.0), (1.0, 2.0), (2.0, 1.5), (5.5, 9.5), (6.5, 1.0),
                                        (10.0, 1.0), (10.0, 10.0)])
def test_fingers_carry_the_width(tmp_path, k_c1, k_c2):
    abr_fa_cmc.generate(k_c1, k_c2).write(tmp_path)
    rows = carry_gates(tmp_path / f"{abr_fa_cmc.name_of(k_c1, k_c2)}.gds")
    # pMOS limit under the sum in the compact floorplan, and of a full band
    limit_p = 0.665 if max(k_c1, k_c2) <= 1.5 else 1.0
    for key, k, limit in (("carry_n", k_c1, 0.65), ("carry_p", k_c2, limit_p)):
        assert len(rows[key]) % 5 == 0 and len(set(rows[key])) == 1
        assert 5 * k * 0.42 - 1e-6 <= sum(rows[key]) < 1.01 * 5 * k * 0.42
        assert max(rows[key]) <= limit and min(rows[key]) >= 0.42
    assert rows["sum_n"] == approx([0.42] * 7) and rows["sum_p"] == approx([0.42] * 7)


SPLITS = [(650, 650, [650]), (655, 650, []), (840, 650, [420, 420]), (2310, 650, [580] * 4),
          (665, 665, [665]), (901, 460, [455, 455]), (891, 450, [])]


@pytest.mark.parametrize("total, limit, expected", SPLITS)
def test_fingers_are_equal_and_round_up_by_less_than_one_percent(total, limit, expected):
    # 901 nm in two fingers of 455 nm grows by 0.999 %, and 891 nm in two of 450 nm by 1.01 %.
    # 655 nm would need fingers of 330 nm.
    if expected:
        assert abr_fa_cmc.fingers(total, limit, "a device") == expected
    else:
        with pytest.raises(TechError):
            abr_fa_cmc.fingers(total, limit, "a device")


def test_rounding_of_exactly_the_limit_fails(monkeypatch):
    # 891 nm in two fingers of 450 nm grows by 9 nm, exactly 1/99 of the width
    monkeypatch.setattr(abr_fa_cmc, "ROUNDING", fractions.Fraction(1, 99))
    with pytest.raises(TechError):
        abr_fa_cmc.fingers(891, 450, "a device")
    assert abr_fa_cmc.split(891, 2) is None
    monkeypatch.setattr(abr_fa_cmc, "ROUNDING", fractions.Fraction(1, 98))
    assert abr_fa_cmc.fingers(891, 450, "a device") == [450, 450]
    assert abr_fa_cmc.split(891, 2) == 450


def test_schematic_carries_the_width_of_k_over_the_grid():
    for k_c1, k_c2 in cmc_grid.grid():
        split = schematic.halves(k_c1, k_c2)
        for side, k in (("N", k_c1), ("P", k_c2)):
            width, lower, upper = split[side]
            assert lower >= 0 and upper >= 0
            assert k * 420 <= width * (lower + upper) < 1.01 * k * 420


@pytest.mark.parametrize("k_c1, k_c2, first, groups", [
    (1.0, 1.0, (True, True), []),
    # one nMOS finger left over: the first copy hands its pMOS to the upper half
    (2.0, 2.0, (True, False), [((True, False), (False, True))]),
    # the first copy gives its pMOS to the groups, so the lower pMOS runs on through both groups
    (4.5, 9.5, (True, False), [((True, True), (False, True)), ((True, True), (False, True))]),
    (10.0, 1.0, (True, True), [((True, False), (True, False))] * 3),
])
def test_copies_fill_both_halves_of_every_group(k_c1, k_c2, first, groups):
    found = abr_fa_cmc.copies(k_c1, k_c2, Tech())
    assert (found.first, found.groups) == (first, groups)


@pytest.mark.parametrize("count_n, count_p, first, fits", [(2, 1, (True, True), False), (2, 1, (True, False), True),
                                                           (1, 2, (True, True), False), (1, 2, (False, True), True),
                                                           (3, 3, (True, True), True), (0, 1, (True, True), False)])
def test_a_group_with_an_empty_half_is_refused(count_n, count_p, first, fits):
    groups = abr_fa_cmc.slots(count_n, count_p, first)
    assert bool(groups) == fits
    for lower, upper in groups or []:
        assert any(lower) and any(upper)


ROW = (["B", "A"], ["VGND", "x", "VGND"], ["VPWR", "xp", "VPWR"])


@pytest.mark.parametrize("widths_n, widths_p, gaps", [([630] * 3, [665] * 6, 0), ([420, 425], [420, 420], 1),
                                                      ([425, 420], [420, 420], 1), ([420, 420], [420, 425], 1),
                                                      ([420], [420, 425], 1), ([420, 420, 420], [420], 0)])
def test_diffusion_breaks_only_where_one_side_differs(widths_n, widths_p, gaps):
    gates = Row(*ROW, widths_n, widths_p).expanded()[0]
    assert gates.count(None) == gaps


@pytest.mark.parametrize("k_c1, k_c2, message", [(0.5, 1.0, "outside 1 to 10"), (1.0, 10.5, "outside 1 to 10"),
                                                 (1.25, 1.0, "off the 0.5 grid"), (1.0, float("nan"), "must be a number")])
def test_k_off_the_grid_fails(k_c1, k_c2, message):
    with pytest.raises(TechError, match=message):
        abr_fa_cmc.generate(k_c1, k_c2)


def test_schematic_from_the_same_k():
    name, text = schematic.fill(1.5, 2.0)
    assert name == "abr_fa_cmc_k1p5_k2p0"
    assert text.splitlines()[0].startswith("* generated by cells/schematic.py")
    # 0.84 um of carry pMOS in two fingers, one in each half
    assert text.count("nfet_01v8 w=0.63 ") == 5 and text.count("pfet_01v8_hvt w=0.42 ") == 7 + 10
    assert text.count("nfet_01v8 w=0.42 ") == 7
    assert " xp_u " in text and " x_u " not in text
    with pytest.raises(TechError, match="off the 0.5 grid"):
        schematic.fill(1.2, 1.0)


def test_schematic_copies_keep_their_own_series_node():
    _, text = schematic.fill(2.0, 1.0)
    assert " y_1 " in text and text.count("XCN") == 10 and text.count("XCP") == 5


# area, density and poly targets of the stage rows
SITE_AREA = 0.46 * 5.44
LIMIT, SHARED_LIMIT = layout_figures.limits(Tech())


def area(k_c1, k_c2):
    return abr_fa_cmc.generate(k_c1, k_c2).sites * SITE_AREA


def gate_width(k_c1, k_c2):
    return 0.42 * (5 * (k_c1 + k_c2) + 14)


@pytest.mark.parametrize("k_c1, k_c2, limit", [(4.5, 9.5, 50.0), (10.0, 10.0, 70.0), (2.0, 2.0, 36.0)])
def test_area_target(k_c1, k_c2, limit):
    assert area(k_c1, k_c2) <= limit


def test_wide_nmos_is_no_larger_than_the_widest_point():
    assert area(10.0, 1.0) <= area(10.0, 10.0)


def test_library_cell_keeps_eight_sites():
    assert abr_fa_cmc.generate(1.0, 1.0).sites <= 8


NMOS_HEAVY = ("the nMOS band holds 0.65 um, so a point with more nMOS fingers than pMOS puts nMOS in upper copies, "
              "whose COUT_N joins cross the upper channel between the B and CIN pads and widen each such group")


def nmos_heavy(*values):
    return pytest.param(*values, marks=pytest.mark.xfail(strict=True, reason=NMOS_HEAVY))


@pytest.mark.parametrize("k_c1, k_c2, least", [(4.0, 4.0, 0.6), (4.5, 9.5, 0.6), (10.0, 10.0, 0.6), (10.0, 1.0, 0.4),
                                               (1.0, 7.0, 0.4), nmos_heavy(8.0, 4.0, 0.6), nmos_heavy(8.0, 1.0, 0.4)])
def test_gate_width_per_area(k_c1, k_c2, least):
    assert gate_width(k_c1, k_c2) / area(k_c1, k_c2) >= least


UNMET = ("the compact floorplan contacts the sum's COUT_N gate in the lower channel, 3.36 um along poly from its far "
         "gate; a jumper to an upper contact needs a ninth site")


@pytest.mark.parametrize("k_c1, k_c2", [pytest.param(1.0, 1.0, marks=pytest.mark.xfail(strict=True, reason=UNMET)),
                                        (2.0, 2.0), (4.5, 9.5), (10.0, 1.0), (10.0, 10.0)])
def test_gates_lie_within_their_poly_run_limit(tmp_path, k_c1, k_c2):
    figures = layout_figures.measure(abr_fa_cmc.generate(k_c1, k_c2).write(tmp_path))
    assert figures.over(LIMIT, SHARED_LIMIT) == []


def test_jumper_resistance_by_hand():
    # 2.95 um of 0.15 um poly between the licons at 48.2 ohm a square, and two contacts of 152 ohm
    assert abr_fa_cmc.jumper_resistance(Tech()) == approx(2950 / 150 * 48.2 + 2 * 152)


def test_jumper_agrees_with_the_resistive_extraction(tmp_path):
    # the resistive extraction joins the jumper's poly into one resistor on COUT_N, from the pin's strap
    cmc_grid.write([(2.0, 2.0)], tmp_path, progress=False, parasitics="rc")
    name = "abr_fa_cmc_k2p0_k2p0"
    subprocess.run(["signoff", "extract", str(tmp_path / "grid.toml"), name, "--to", str(tmp_path / "extracted"),
                    "--out", str(tmp_path / "logs")], cwd=ROOT, check=True, capture_output=True)
    lines = (tmp_path / "extracted" / f"{name}.spice").read_text().splitlines()
    cout = [float(line.split()[3]) for line in lines if line.startswith("R") and "COUT_N" in line.split()[1]
            and "COUT_N" in line.split()[2]]
    assert cout
    hand = abr_fa_cmc.jumper_resistance(Tech())
    assert any(abs(value - hand) < 0.1 * hand for value in cout)
