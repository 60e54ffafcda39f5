import subprocess
import sys

import pytest

from abrisk import optimism
from abrisk.optimism import Arc, OptimismError, Simulated
from conftest import ROOT

CASES = ROOT / "tests/cases/optimism"
SMALL = CASES / "small.lib"


def arc(path, cell="abr_inv_1", pin="A", output="Y"):
    tables, capacitances = optimism.read(path)
    return optimism.arc_of(tables, capacitances, path, cell, pin, output)


def table(kind="cell_rise"):
    tables, _ = optimism.read(SMALL)
    return tables["abr_inv_1"]["Y"]["A"][kind]


# liberty reading

def test_fo4_load_between_index_loads():
    found = arc(SMALL)
    assert found.load == pytest.approx(0.006) and not found.past_top
    assert found.liberty == pytest.approx({"cell_rise": 0.25, "cell_fall": 0.125, "rise_transition": 0.22,
                                           "fall_transition": 0.11})


@pytest.mark.parametrize("load, value", [(0.002 - 1e-6, 0.12 - 0.02 * 1e-6 / 0.001),
                                         (0.002, 0.12),
                                         (0.002 + 1e-6, 0.12 + 0.08 * 1e-6 / 0.002)])
def test_load_just_below_and_just_above_an_index_load(load, value):
    assert optimism.at_load(table(), optimism.SLEW, load, "small") == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("load, value", [(0.001, 0.10), (0.008, 0.30)])
def test_loads_at_the_ends_of_the_index(load, value):
    assert optimism.at_load(table(), optimism.SLEW, load, "small") == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("load", [0.008 + 1e-7, 0.001 - 1e-7])
def test_load_past_the_table_fails(load):
    with pytest.raises(OptimismError, match="small: .* lies outside the loads of the table"):
        optimism.at_load(table(), optimism.SLEW, load, "small")


def test_fo4_load_past_the_top_is_taken_at_the_top():
    found = arc(SMALL, "abr_fa_cmc_1", "CIN", "COUT_N")
    assert found.past_top and found.load == 0.008
    assert found.liberty["cell_rise"] == pytest.approx(0.30)


def test_input_transition_off_the_index_fails():
    with pytest.raises(OptimismError, match=r"off_index.lib, cell_rise .* 0.122475 ns is not an input transition"):
        arc(CASES / "off_index.lib")


@pytest.mark.parametrize("cell, pin, output, cause", [("abr_inv_1", "A", "Y", "abr_inv_1 has no arc from A to Y"),
                                                      ("abr_inv_4", "A", "Y", "has no cell abr_inv_4")])
def test_missing_arc_fails(cell, pin, output, cause):
    with pytest.raises(OptimismError, match=f"missing_arc.lib.*{cause}"):
        arc(CASES / "missing_arc.lib", cell, pin, output)


def test_garbled_table_fails():
    with pytest.raises(OptimismError, match="garbled_table.lib: cannot read table cell_rise of abr_inv_1/Y"):
        arc(CASES / "garbled_table.lib")


def test_garbled_capacitance_fails():
    with pytest.raises(OptimismError, match="garbled_capacitance.lib: cannot read the capacitance of abr_inv_1/A"):
        arc(CASES / "garbled_capacitance.lib")


def test_pin_without_capacitance_fails():
    with pytest.raises(OptimismError, match="no_capacitance.lib: abr_inv_1/A has no capacitance"):
        arc(CASES / "no_capacitance.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(OptimismError, match=f"no Liberty at {tmp_path}"):
        optimism.read(tmp_path / "abr__tt_025C_1v80.lib")


def test_every_arc_lies_in_the_committed_liberty():
    for cell, (pin, output) in optimism.ARCS.items():
        found = arc(optimism.LIBERTY, cell, pin, output)
        assert 0 < found.load <= found.top
        assert all(value > 0 for value in found.liberty.values())


# points and the slowest side state

def test_adder_points_cover_both_side_states():
    found = Arc("abr_fa_cmc_1", "CIN", "COUT_N", 0.0037, 0.0140, 0.0140,
                {"cell_rise": 0.72, "cell_fall": 0.20, "rise_transition": 0.89, "fall_transition": 0.20})
    points = optimism.points(found)
    assert sorted(tuple(sorted(point["side"].items())) for point in points) == [(("A", 0), ("B", 1)),
                                                                                 (("A", 1), ("B", 0))]
    assert all(point["outputs"] == {"COUT_N": "fall"} and point["load"] == pytest.approx(14e-15) for point in points)
    assert all(point["tin"] == pytest.approx(0.1224745e-9) for point in points)


def side_values(first, second):
    """Two side states of the adder, the first slower on the output rise and the second on its fall."""
    points = [{"side": {"A": 0, "B": 1}, "outputs": {"COUT_N": "fall"}},
              {"side": {"A": 1, "B": 0}, "outputs": {"COUT_N": "fall"}}]
    values = {}
    for index, (fall, rise) in enumerate((first, second)):
        values |= {(index, "d0_cout_n"): fall, (index, "s0_cout_n"): fall * 2,
                   (index, "d1_cout_n"): rise, (index, "s1_cout_n"): rise * 2}
    return points, values


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    points, values = side_values((100e-12, 300e-12), (200e-12, 250e-12))
    if order:
        points = points[::-1]
        values = {((1 - index), name): value for (index, name), value in values.items()}
    found = optimism.slowest(points, values, "COUT_N")
    assert found.figures == pytest.approx({"cell_rise": 0.3, "rise_transition": 0.6, "cell_fall": 0.2,
                                           "fall_transition": 0.4})
    assert found.states == {"rise": "A=0, B=1", "fall": "A=1, B=0"}


# margin of the c simulation

@pytest.mark.parametrize("expected, simulated, kept", [
    (0.100, 0.1049, True), (0.100, 0.1051, False), (0.100, 0.0951, True), (0.100, 0.0949, False),
    (0.020, 0.0219, True), (0.020, 0.0221, False), (0.020, 0.0181, True), (0.020, 0.0179, False)])
def test_margin_of_5_percent_or_2_ps(expected, simulated, kept):
    assert optimism.agrees(expected, simulated) is kept


FIGURES = {"cell_rise": 0.100, "cell_fall": 0.020, "rise_transition": 0.080, "fall_transition": 0.030}


@pytest.mark.parametrize("kind, value", [("cell_rise", 0.1049), ("cell_fall", 0.0219), (None, None)])
def test_c_simulation_within_the_margin_is_kept(kind, value):
    simulated = Simulated(FIGURES | ({kind: value} if kind else {}), {})
    optimism.keeps_margin(Arc("abr_inv_1", "A", "Y", 0.0014, 0.0056, 0.036, FIGURES), simulated, "inv.lib")


@pytest.mark.parametrize("kind, value", [("cell_rise", 0.1051), ("cell_fall", 0.0221), ("fall_transition", 0.0279)])
def test_c_simulation_past_the_margin_is_refused(kind, value):
    simulated = Simulated(FIGURES | {kind: value}, {})
    with pytest.raises(OptimismError, match=f"abr_inv_1 {kind}: the c simulation .* in inv.lib, past 5 % or 2 ps"):
        optimism.keeps_margin(Arc("abr_inv_1", "A", "Y", 0.0014, 0.0056, 0.036, FIGURES), simulated, "inv.lib")


# netlists

def test_netlists_of_their_own_extraction_are_taken():
    assert optimism.netlist("abr_inv_1", "c", CASES / "c") == CASES / "c/abr_inv_1.spice"
    assert optimism.netlist("abr_inv_1", "rc", CASES / "rc") == CASES / "rc/abr_inv_1.spice"


def test_rc_netlist_without_resistors_is_refused():
    with pytest.raises(OptimismError, match="abr_inv_1 has no resistor"):
        optimism.netlist("abr_inv_1", "rc", CASES / "c")


def test_c_netlist_with_resistors_is_refused():
    with pytest.raises(OptimismError, match="abr_inv_1 has 1 resistors"):
        optimism.netlist("abr_inv_1", "c", CASES / "rc")


def test_missing_netlist_names_the_target(tmp_path):
    with pytest.raises(OptimismError, match="no rc netlist of abr_inv_1 .*, run 'make extract-rc'"):
        optimism.netlist("abr_inv_1", "rc", tmp_path)


# report

def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=abrisk", "-c", "user.email=abrisk@localhost", *words], cwd=folder,
                   check=True, capture_output=True)


def test_commit_line_names_uncommitted_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/cells.lib").write_text("one\n")
    (tmp_path / "notes.txt").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "Liberty of the cells")
    line = optimism.commit(tmp_path, ["lib"])
    assert line.endswith('"Liberty of the cells"') and "uncommitted" not in line
    (tmp_path / "notes.txt").write_text("two\n")
    assert "uncommitted" not in optimism.commit(tmp_path, ["lib"])
    (tmp_path / "lib/cells.lib").write_text("two\n")
    assert optimism.commit(tmp_path, ["lib"]).endswith("with uncommitted changes to lib/cells.lib")


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(OptimismError, match="git cannot name the commit"):
        optimism.commit(tmp_path, ["lib"])


def test_report_names_the_run_and_the_top_load():
    found = {}
    for cell, past in (("abr_inv_1", False), ("abr_fa_cmc_1", True)):
        figures = {"cell_rise": 0.2, "cell_fall": 0.1, "rise_transition": 0.15, "fall_transition": 0.08}
        load = 0.014 if past else 0.0056
        arc_found = Arc(cell, "A", "Y", 0.0014 if not past else 0.0037, load, 0.014, figures)
        slower = {kind: value * 1.1 for kind, value in figures.items()}
        found[cell] = (arc_found, {"c": Simulated(figures, {"rise": "none", "fall": "none"}),
                                   "rc": Simulated(slower, {"rise": "none", "fall": "none"})})
    text = optimism.report(found, "python -m abrisk.optimism", '1234abc "Cells"')
    lines = text.splitlines()
    assert lines[0].startswith('Generated by `python -m abrisk.optimism` on commit 1234abc "Cells"')
    rows = [line for line in lines if line.startswith("| abr_")]
    assert len(rows) == 4 and all(" | 1.100 | " in row for row in rows)
    assert "4 x C_A of abr_fa_cmc_1 is 14.80 fF, past the top of Y's load index (14.00 fF)" in text


@pytest.mark.parametrize("words, cause", [(["--liberty", str(CASES / "garbled_table.lib")], "garbled_table.lib"),
                                          (["nokit_inv_1"], "nokit_inv_1 has no arc here")])
def test_bad_input_gives_one_line(tmp_path, words, cause):
    out = tmp_path / "optimism.md"
    done = subprocess.run([sys.executable, "-m", "abrisk.optimism", *words, "--out", str(out), "--build",
                           str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not out.exists()
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("optimism: ") and cause in done.stderr


# one ngspice process on the c netlist

@pytest.fixture(scope="module")
def extracted():
    path = ROOT / "build/extracted/abr_inv_1.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/abr.toml", "abr_inv_1"], cwd=ROOT, check=True)
    return path


def test_c_simulation_keeps_to_the_liberty_at_abr_inv_1(extracted, tmp_path):
    found = arc(optimism.LIBERTY)
    simulated = optimism.simulate(found, "c", tmp_path, extracted.parent)
    for kind in optimism.KINDS:
        assert optimism.agrees(found.liberty[kind], simulated.figures[kind]), (kind, found.liberty[kind],
                                                                               simulated.figures[kind])
