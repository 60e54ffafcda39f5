import importlib.util
import math
import os
import pathlib

import pytest

from abrisk import layout_figures
from tech import Tech
from conftest import approx

CASES = pathlib.Path(__file__).parent / "cases" / "figures" / "make_cases.py"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LIMIT, SHARED_LIMIT = layout_figures.limits(Tech())


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("figure_cases", CASES)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script.write(tmp_path_factory.mktemp("figures"))


def measure(cases, name):
    return layout_figures.measure(cases / f"{name}.gds")


def test_straight_gate(cases):
    figures = measure(cases, "straight_gate")
    assert figures.area == approx(1.38 * 5.44)
    assert figures.gate_width == approx(0.6)
    assert figures.density == approx(0.6 / (1.38 * 5.44))
    assert figures.longest.run == approx(1.18)


def test_width_is_measured_across_the_channel(cases):
    figures = measure(cases, "turned_gate")
    assert figures.gate_width == approx(0.6)
    assert figures.longest.run == approx(1.18)


@pytest.mark.parametrize("name, x", [("long_gate_left", 0.69), ("long_gate_right", 2.07)])
def test_longest_run_is_found_in_either_order(cases, name, x):
    figures = measure(cases, name)
    assert sorted(gate.run for gate in figures.gates) == approx([1.18, 1.48])
    assert figures.longest.run == approx(1.48)
    assert figures.longest.x == approx(x)


@pytest.mark.parametrize("name, run, past", [("run_at_limit", 2.7, False), ("run_past_limit", 2.705, True)])
def test_run_limit(cases, name, run, past):
    figures = measure(cases, name)
    assert figures.longest.run == approx(run)
    assert bool(figures.over(LIMIT)) == past


def test_a_column_shared_by_both_halves_is_left_out_of_the_limit(cases):
    shared = measure(cases, "shared_column")
    assert [gate.shared for gate in shared.gates] == [True, True]
    assert shared.longest.run == approx(3.29)
    assert shared.over(LIMIT) == []
    hanging = measure(cases, "hanging_gate")
    assert hanging.longest.run == approx(3.29)
    assert [gate.run for gate in hanging.over(LIMIT)] == approx([3.29])


@pytest.mark.parametrize("name, run, past", [("shared_at_limit", 4.0, False), ("shared_past_limit", 4.005, True)])
def test_shared_column_limit(cases, name, run, past):
    figures = measure(cases, name)
    assert [gate.shared for gate in figures.gates] == [True, True]
    assert figures.longest.run == approx(run)
    assert figures.over(LIMIT) == []
    assert bool(figures.over(LIMIT, SHARED_LIMIT)) == past
    words = layout_figures.past_limit(figures, LIMIT, SHARED_LIMIT)
    assert words == ("PAST THE 4 um LIMIT OF SHARED COLUMNS: 1 gate, worst 4.005 um" if past else "")


@pytest.mark.parametrize("name, message", [
    ("no_contact", r"gate at \(0.690, 0.700\) um has no poly contact"),
    ("no_boundary", "no prBoundary on 235/4"),
    ("garbled", "is not a readable GDS file"),
    ("missing", "not found"),
])
def test_unmeasurable_layout_fails(cases, name, message):
    with pytest.raises(layout_figures.FigureError, match=message):
        measure(cases, name)


def test_command_fails_past_the_limit_when_asked(cases, capsys):
    layout_figures.main([str(cases / "run_past_limit.gds")])
    assert capsys.readouterr().out.rstrip().endswith("PAST THE 2.7 um LIMIT: 1 gate, worst 2.705 um")
    with pytest.raises(SystemExit, match="past the poly run limit"):
        layout_figures.main([str(cases / "run_past_limit.gds"), "--fail-past-limit"])
    layout_figures.main([str(cases / "run_at_limit.gds"), "--fail-past-limit"])


def test_kit_inverter_agrees_with_its_drawn_coordinates():
    # sky130_fd_sc_hd__inv_1: licon 0.40 to 0.57 x 1.075 to 1.245 on a pad left of the line x = 0.60 to 0.75;
    # diffusion 0.235 to 0.885 (nMOS) and 1.485 to 2.485 (pMOS) from x = 0.34 to 1.01, in 1.38 x 2.72 um
    figures = layout_figures.measure(KIT, "sky130_fd_sc_hd__inv_1", "outline")
    assert figures.area == approx(1.38 * 2.72)
    assert figures.gate_width == approx(0.65 + 1.0)
    # to the far corner of the pMOS gate: 1.24 um up and 0.18 um across, the crossing counted in diagonal steps
    assert figures.longest.run == pytest.approx(2.485 - 1.245 - 0.18 + 0.18 * math.sqrt(2), abs=1e-6)
