import subprocess

import pytest

from abrisk import characterise as ch
from abrisk.liberty import LibertyError, read
from abrisk.library import LibraryError, cell, lef_area
from abrisk.logic import Function, FunctionError, arcs, sense
from conftest import approx, ROOT

CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def extracted():
    path = ROOT / "build/extracted/abr_inv_1.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/abr.toml", "abr_inv_1"], cwd=ROOT, check=True)
    return path


def test_missing_netlist(tmp_path):
    with pytest.raises(ch.CharError, match="no extracted netlist"):
        ch.read_netlist(tmp_path / "abr_inv_1.spice", "abr_inv_1")


def test_garbled_netlist():
    with pytest.raises(ch.CharError, match="garbled_inv.spice:4: cannot read"):
        ch.read_netlist(CASES / "garbled_inv.spice", "abr_inv_1")


def test_netlist_without_the_cell(extracted):
    with pytest.raises(ch.CharError, match="no complete .subckt abr_inv_4"):
        ch.read_netlist(extracted, "abr_inv_4")


def test_unknown_corner():
    with pytest.raises(ch.CharError, match="corner 'nokit_tt_025C_1v80' is not characterised"):
        ch.corner("nokit_tt_025C_1v80")


def test_kit_not_on_this_machine(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ch.CharError, match="no device models"):
        ch.corner("tt_025C_1v80")


def test_unknown_cell():
    with pytest.raises(LibraryError, match="not a characterised cell"):
        cell("nokit_inv_1")


def test_sweep_point_takes_the_mirror_adder_function():
    point = cell("abr_fa_cmc_k4p5_k9p5")
    assert point["name"] == "abr_fa_cmc_k4p5_k9p5"
    assert point["functions"] == cell("abr_fa_cmc_1")["functions"] and point["inputs"] == ["A", "B", "CIN"]


@pytest.mark.parametrize("name", ["abr_fa_cmc_k4p5", "abr_fa_cmc_k4p5_k9p5x", "abr_fa_cmc_k4.5_k9.5",
                                  "abr_fa_cmc_k4p5_k9p55"])
def test_garbled_sweep_point_name_is_refused(name):
    with pytest.raises(LibraryError, match="nor a sweep point"):
        cell(name)


@pytest.mark.parametrize("text, message", [(None, "no LEF for abr_fa_cmc_k4p5_k9p5"),
                                           ("MACRO abr_fa_cmc_k4p5_k9p5\n  SIZE 8.740 5.440 ;\n", "has no SIZE line")])
def test_sweep_point_without_a_readable_lef_fails_before_simulating(tmp_path, text, message):
    lef = tmp_path / "lef"
    lef.mkdir()
    if text is not None:
        (lef / "abr_fa_cmc_k4p5_k9p5.lef").write_text(text)
    with pytest.raises(LibraryError, match=message):
        ch.characterise(["abr_fa_cmc_k4p5_k9p5"], ["tt_025C_1v80"], tmp_path / "extracted", tmp_path / "lib",
                        tmp_path / "build", 1, lef=lef)
    assert not (tmp_path / "build").exists()


def test_sweep_point_area_from_its_own_lef(tmp_path):
    (tmp_path / "abr_fa_cmc_k4p5_k9p5.lef").write_text("MACRO abr_fa_cmc_k4p5_k9p5\n  SIZE 8.740 BY 5.440 ;\n")
    assert lef_area("abr_fa_cmc_k4p5_k9p5", tmp_path) == approx(47.5456)


@pytest.mark.parametrize("values, state", [({"a": 1.0e-11, "b": 2.0e-11}, "b"), ({"b": 2.0e-11, "a": 1.0e-11}, "b"),
                                           ({"a": 3.0e-11, "b": 2.0e-11}, "a"), ({"b": 2.0e-11, "a": 3.0e-11}, "a")])
def test_slowest_side_state(values, state):
    assert ch.slowest(values)[0] == state


def test_slowest_of_nothing_fails():
    with pytest.raises(ch.CharError):
        ch.slowest({})


def test_load_index_ends_at_the_slew_limit():
    limit = 1.5e-9
    assert ch.load_top([5e-3, 2e-2, 8e-2], [0.3e-9, 1.0e-9, 1.5e-9], limit) == approx(8e-2)
    just_past = ch.load_top([5e-3, 2e-2, 8e-2], [0.3e-9, 1.0e-9, 1.5001e-9], limit)
    assert just_past < 8e-2
    index = ch.load_index(just_past * 1e12 / 1e12)
    assert index[0] == ch.LOAD_FLOOR and index[-1] == approx(just_past, rel=1e-3)
    assert all(low < high for low, high in zip(index, index[1:]))


def test_load_index_extends_past_the_probes():
    assert ch.load_top([5e-3, 2e-2], [0.3e-9, 0.6e-9], 1.5e-9) == approx(6.5e-2)


def test_load_limit_already_passed_fails():
    with pytest.raises(ch.CharError, match="past the limit"):
        ch.load_top([5e-3, 2e-2], [1.6e-9, 2.0e-9], 1.5e-9)


def test_load_index_at_the_floor_fails():
    with pytest.raises(ch.CharError):
        ch.load_index(ch.LOAD_FLOOR)


def test_functions():
    carry = Function("!((A&B) | (CIN&(A|B)))")
    assert carry({"A": 1, "B": 0, "CIN": 1}) == 0
    assert carry({"A": 0, "B": 0, "CIN": 1}) == 1
    total = Function("!(A^B^CIN)")
    assert sense(arcs(["A", "B", "CIN"], {"S": total}, "A")["S"]) == "non_unate"
    assert sense(arcs(["A", "B", "CIN"], {"C": carry}, "CIN")["C"]) == "negative_unate"
    with pytest.raises(FunctionError):
        Function("A & (B")


def run_of(tmp_path, extracted):
    points = [{"side": {}, "start": 0, "tin": 1e-11, "load": 1e-15, "outputs": {"Y": "fall"}, "slew": 2e-11, "settle": 1e-9}]
    run = ch.Run(cell("abr_inv_1"), "A", "tt_025C_1v80", extracted, tmp_path, points)
    run.deck()
    return run


def test_ngspice_error_fails(tmp_path, extracted):
    with pytest.raises(ch.CharError, match="ngspice failed"):
        run_of(tmp_path, extracted).parse("Error: measure d0_y trig(TRIG) : out of interval\nRESULT 0 d0_y\n")


def test_ngspice_not_converging_fails(tmp_path, extracted):
    with pytest.raises(ch.CharError, match="ngspice failed"):
        run_of(tmp_path, extracted).parse("doAnalyses: TRAN:  Timestep too small; time = 2e-10\n")


def test_missing_value_fails(tmp_path, extracted):
    with pytest.raises(ch.CharError, match="no value of d0_y"):
        run_of(tmp_path, extracted).parse("RESULT 0 s0_y 1e-11\n")


def test_non_zero_exit_fails(tmp_path, extracted):
    with pytest.raises(ch.CharError, match="exited with 1"):
        run_of(tmp_path, extracted).parse("", 1)


def test_failed_run_writes_no_liberty(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "abr_inv_1.spice").write_text((CASES / "unknown_model_inv.spice").read_text())
    out = tmp_path / "lib"
    with pytest.raises(ch.CharError):
        ch.characterise(["abr_inv_1"], ["tt_025C_1v80"], folder, out, tmp_path / "build", 1)
    assert not list(out.glob("*.lib")) if out.exists() else True


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text((ROOT / "lib/abr__tt_025C_1v80.lib").read_text()[:3000])
    with pytest.raises(LibertyError):
        read(path)
