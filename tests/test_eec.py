import importlib.util
import math

import numpy
import pytest

from abrisk import eec, points
from abrisk.eec import EXPONENTS, FitError
from conftest import ROOT

CASES = ROOT / "tests/cases/eec"
DOC = ROOT / "doc"


def make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE_SCRIPT = make_cases()
TRUTH = {name: values[:3] for name, values in CASE_SCRIPT.CURVES.items()}
TRUTH["curve_narrow"] = CASE_SCRIPT.NARROW


def table(name):
    return points.read(CASES / f"{name}.csv")


def fitted(name):
    found = table(name).points
    return eec.fit([point.d for point in found], [point.e for point in found])


def close(value, true, share):
    return abs(value / true - 1) <= share


# fit

@pytest.mark.parametrize("name", sorted(TRUTH))
def test_fit_recovers_the_generating_curve(name):
    e0, d0, gamma = TRUTH[name]
    result = fitted(name)
    assert not result.determined
    assert close(result.e0, e0, 0.01) and close(result.d0, d0, 0.01) and close(result.gamma, gamma, 0.01)
    assert result.residual < 1e-9


@pytest.mark.parametrize("name", ["curve_balanced", "curve_narrow"])
def test_orthogonal_fit_returns_from_a_distant_start(name):
    e0, d0, gamma = TRUTH[name]
    found = table(name).points
    d = numpy.array([point.d for point in found])
    e = numpy.array([point.e for point in found])
    start = eec.packed(0.9 * d0, 1.04 * e0, 1.5 * gamma, d, e)
    found_d0, found_e0, found_gamma = eec.unpacked(eec.refine(start, numpy.log(d), numpy.log(e)))
    assert close(found_e0, e0, 0.01) and close(found_d0, d0, 0.01) and close(found_gamma, gamma, 0.01)


def test_narrow_curve_intervals_cover_the_truth():
    # CPL-like curve of Design review of the architecture, finding 11, with 1 % scatter
    e0, d0, gamma = CASE_SCRIPT.NARROW
    result = fitted("narrow_scatter")
    assert not result.determined
    assert result.resamples == eec.RESAMPLES
    for name, true in zip(eec.PARAMETERS, (e0, d0, gamma)):
        low, high = result.intervals[name]
        assert low <= true <= high, f"{name} = {true} outside {low:.4g} to {high:.4g}"


@pytest.mark.xfail(strict=True, reason="the selection keeps four of the seven points and drops the three that "
                                       "scattered upwards, so the bootstrap of the four residuals misses e0, d0 "
                                       "and gamma (gamma 0.017 to 0.026 against 0.04)")
def test_narrow_curve_intervals_cover_the_truth_after_selection():
    e0, d0, gamma = CASE_SCRIPT.NARROW
    result = eec.fit_selection(eec.select(table("narrow_scatter").points))
    for name, true in zip(eec.PARAMETERS, (e0, d0, gamma)):
        low, high = result.intervals[name]
        assert low <= true <= high, f"{name} = {true} outside {low:.4g} to {high:.4g}"


def test_narrow_curve_reports_its_conditioning():
    narrow = fitted("curve_narrow").condition
    for name in CASE_SCRIPT.CURVES:
        assert narrow > 4 * fitted(name).condition


def test_bootstrap_repeats_exactly():
    assert fitted("narrow_scatter") == fitted("narrow_scatter")


def test_three_points_are_determined_not_fitted():
    e0, d0, gamma = TRUTH["curve_balanced"]
    x = numpy.array([0.2, 1.0, 2.5])
    result = eec.fit(d0 * (1 + x), e0 * (1 + gamma / x))
    assert result.determined and result.count == 3
    assert result.intervals is None and result.residual is None
    assert close(result.e0, e0, 1e-9) and close(result.d0, d0, 1e-9) and close(result.gamma, gamma, 1e-9)


def test_repeated_points_count_once():
    result = eec.fit([2.2, 2.2, 3.0, 6.0], [5.0, 5.0, 3.0, 2.0])
    assert result.determined and result.count == 3


@pytest.mark.parametrize("d, e", [([2.0, 3.0], [4.0, 2.0]), ([2.0, 3.0, 3.0, 2.0], [4.0, 2.0, 2.0, 4.0])])
def test_fewer_than_three_distinct_points_fail(d, e):
    with pytest.raises(FitError, match="2 distinct points, and the curve needs three"):
        eec.fit(d, e)


@pytest.mark.parametrize("d, e", [([2.0, math.nan, 4.0, 6.0], [5.0, 3.0, 2.5, 2.0]),
                                  ([2.0, 3.0, 4.0, 6.0], [5.0, 3.0, math.inf, 2.0])])
def test_non_finite_value_fails(d, e):
    with pytest.raises(FitError, match="point 2 has|point 3 has"):
        eec.fit(d, e)


def test_points_on_the_asymptotes_fail():
    found = table("on_asymptote").points
    with pytest.raises(FitError, match="on or below the asymptote d0 = 1"):
        eec.fit([point.d for point in found], [point.e for point in found])


def test_three_points_on_an_asymptote_fail():
    with pytest.raises(FitError, match="on or below the asymptote d0 = 1"):
        eec.fit([1.0, 1.0, 2.0], [5.0, 3.0, 2.0])


def test_point_below_an_asymptote_fails():
    # the linear start takes the lower branch of the hyperbola through these points
    with pytest.raises(FitError, match="on or below the asymptote"):
        eec.fit([1.0, 1.2, 1.5, 1.9], [1.0, 1.1, 1.4, 2.0])


# selection

def reference(found, delay="d"):
    """Selection written out directly: products in floating point, then area, then K."""
    chosen = {(i, j): sorted(found, key=lambda point: (point.e ** i * getattr(point, delay) ** j, point.area,
                                                       point.k))[0] for i, j in EXPONENTS}
    front = [point for point in found if not any(
        getattr(other, delay) <= getattr(point, delay) and other.e <= point.e
        and (getattr(other, delay) < getattr(point, delay) or other.e < point.e) for other in found)]
    return chosen, set(front)


def orders(found):
    shuffled = list(found)
    numpy.random.default_rng(1).shuffle(shuffled)
    return {"file": list(found), "reversed": list(reversed(found)), "shuffled": shuffled}


@pytest.mark.parametrize("delay", eec.DELAYS)
def test_selection_is_the_same_in_every_order(delay):
    found = table("selection").points
    expected_chosen, expected_front = reference(found, delay)
    assert len(set(expected_chosen.values())) >= 4
    for order, listed in orders(found).items():
        selection = eec.select(listed, delay)
        assert selection.chosen == expected_chosen, order
        assert set(selection.front) == expected_front, order
        assert list(selection.front) == sorted(selection.front, key=lambda point: getattr(point, delay)), order


def test_ring_delay_selects_on_its_own_column():
    found = table("selection").points
    by_d, by_ring = eec.select(found, "d"), eec.select(found, "ring_d")
    assert by_ring.chosen[(0, 1)] == min(found, key=lambda point: point.ring_d)
    assert by_ring.chosen[(0, 1)] != by_d.chosen[(0, 1)]


def test_ties_go_by_area_then_k():
    found = table("ties").points
    for order, listed in orders(found).items():
        chosen = eec.select(listed).chosen
        assert chosen[(1, 1)].k == (1.0, 4.0), order
        assert chosen[(0, 1)].k == (5.0, 3.0), order
        assert chosen[(1, 0)].k == (1.0, 2.0), order


def test_unknown_delay_column_fails():
    with pytest.raises(eec.SelectionError, match="delay column 'delay'"):
        eec.select(table("selection").points, "delay")


# command

def test_command_writes_report_and_plot(tmp_path):
    eec.main([str(CASES / "eec_example.csv"), "--out-dir", str(tmp_path)])
    text = (tmp_path / "eec_example.md").read_text()
    assert text.splitlines()[0].startswith(f"Made by `python -m abrisk.eec {CASES / 'eec_example.csv'} --out-dir")
    assert "not measured" in text.splitlines()[0]
    for pair in EXPONENTS:
        assert f"| ({pair[0]}, {pair[1]}) |" in text
    assert "| gamma |" in text and "10th percentile" in text
    assert (tmp_path / "eec_example.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_on_ring_delay(tmp_path):
    eec.main([str(CASES / "eec_example.csv"), "--delay", "ring_d", "--out-dir", str(tmp_path)])
    text = (tmp_path / "eec_example_ring_d.md").read_text()
    assert "| (i, j) | k_c1 | k_c2 | Area (um2) | ring_d | e | Line |" in text
    assert (tmp_path / "eec_example_ring_d.png").is_file()


def test_command_marks_a_determined_curve(tmp_path):
    path = tmp_path / "three.csv"
    e0, d0, gamma = TRUTH["curve_balanced"]
    x = [0.2, 1.0, 2.5]
    points.write(path, ("k_c1",), [points.Point(k=(float(index + 1),), area=20.0 + index, d=d0 * (1 + value),
                                                e=e0 * (1 + gamma / value), ring_d=d0 * (1 + value))
                                   for index, value in enumerate(x)], "a test")
    eec.main([str(path)])
    assert "determined by exactly three distinct selected points, not fitted" in (tmp_path / "three.md").read_text()


@pytest.mark.parametrize("name, message", [("on_asymptote", "on or below the asymptote"),
                                           ("non_finite", r"non_finite\.csv:7: e is 'nan'")])
def test_command_fails_on_a_bad_table(tmp_path, name, message):
    with pytest.raises(SystemExit, match=message):
        eec.main([str(CASES / f"{name}.csv"), "--out-dir", str(tmp_path)])
    assert not list(tmp_path.iterdir())


def test_doc_example_is_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    eec.main(["tests/cases/eec/eec_example.csv", "--out-dir", str(tmp_path)])
    written = (tmp_path / "eec_example.md").read_text().splitlines()
    committed = (DOC / "eec_example.md").read_text().splitlines()
    assert committed[0].startswith("Made by `python -m abrisk.eec tests/cases/eec/eec_example.csv --out-dir doc`")
    assert written[1:] == committed[1:]
    assert (DOC / "eec_example.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_fails_on_a_binary_table(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(SystemExit, match=r"^eec: .*binary\.csv is not a text table"):
        eec.main([str(path), "--out-dir", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


@pytest.fixture
def no_fit(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the table was read before --out-dir was checked")
    monkeypatch.setattr(eec.points_table, "read", refuse)


@pytest.mark.parametrize("case, message", [("file", "is a file, not a folder"),
                                           ("under a file", "lies under the file"), ("empty", "--out-dir is empty")])
def test_out_dir_that_cannot_be_a_folder_is_refused_before_the_fit(tmp_path, no_fit, case, message):
    taken = tmp_path / "report.md"
    taken.write_text("kept\n")
    out = {"file": str(taken), "under a file": str(taken / "deeper"), "empty": ""}[case]
    with pytest.raises(SystemExit, match=message):
        eec.main([str(CASES / "eec_example.csv"), "--out-dir", out])
    assert taken.read_text() == "kept\n"


def test_out_dir_that_does_not_exist_yet_is_made(tmp_path):
    folder = tmp_path / "new" / "deeper"
    eec.main([str(CASES / "curve_balanced.csv"), "--out-dir", str(folder)])
    assert (folder / "curve_balanced.md").is_file() and (folder / "curve_balanced.png").is_file()
