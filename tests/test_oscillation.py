import shutil
import subprocess

import numpy
import pytest

from abrisk import oscillation, spice
from abrisk.oscillation import OscillationError
from abrisk.structures import STRUCTURES
from conftest import approx, ROOT

VDD = 1.8
PERIOD = 15.5e-9
EDGE = 0.5e-9
STEP = 30e-12


def text(times, values):
    rows = "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))
    return " time            v(xring.c1)    \n" + rows


def square(share=1.0, periods=10, high=0.5):
    """Trapezoid from the low level, with linear edges and high the share of each period spent high."""
    times = numpy.arange(0, periods * PERIOD, STEP)
    fall = high * PERIOD
    level = numpy.interp(times % PERIOD, [0, EDGE, fall, fall + EDGE, PERIOD], [0, 1, 1, 0, 0])
    return times, VDD / 2 + (level - 0.5) * share * VDD


def lines(times, values):
    return text(times, values).splitlines(keepends=True)


def test_square_wave_passes():
    figures = oscillation.measure(text(*square()), VDD)
    assert figures.period == approx(PERIOD, rel=1e-6)
    assert figures.frequency == approx(1 / PERIOD, rel=1e-6)
    assert figures.swing == approx(VDD, rel=1e-6)
    assert figures.spread == pytest.approx(0, abs=1e-15)


def test_spread_is_the_gap_between_half_periods():
    figures = oscillation.measure(text(*square(high=0.52)), VDD)
    assert figures.period == approx(PERIOD, rel=1e-6)
    assert figures.spread == approx(0.04 * PERIOD, rel=1e-6)


@pytest.mark.parametrize("share, passes", [(0.895, False), (0.905, True)])
def test_swing_bound(share, passes):
    waveform = text(*square(share))
    if passes:
        assert oscillation.measure(waveform, VDD).share == approx(share, rel=1e-6)
    else:
        with pytest.raises(OscillationError, match="does not oscillate: the swing .* 89.5 % of VDD"):
            oscillation.measure(waveform, VDD)


def test_flat_waveform_fails():
    times = numpy.arange(0, 10 * PERIOD, STEP)
    with pytest.raises(OscillationError, match="does not oscillate: 0 rising edges through VDD/2"):
        oscillation.measure(text(times, numpy.zeros_like(times)), VDD)


def test_ring_that_stops_fails():
    times, values = square()
    values[times > 4 * PERIOD] = 0
    with pytest.raises(OscillationError, match="does not oscillate: 4 rising edges through VDD/2"):
        oscillation.measure(text(times, values), VDD)


def replace(rows, value):
    rows[100] = f" {rows[100].split()[0]}  {value}\n"
    return rows


def swap_times(rows):
    first, second = rows[100].split(), rows[101].split()
    rows[100], rows[101] = f" {second[0]}  {first[1]}\n", f" {first[0]}  {second[1]}\n"
    return rows


@pytest.mark.parametrize("garble, message", [
    (lambda rows: replace(rows, "1.2.3"), "line 101 of the waveform is not numeric"),
    (lambda rows: replace(rows, "nan"), "sample 100 of the waveform is not a number"),
    (lambda rows: replace(rows, ""), "line 101 of the waveform is not a time and a value"),
    (lambda rows: rows[:21], "holds 20 samples, fewer than 50"),
    (swap_times, "time does not increase at sample 101"),
    (lambda rows: rows[1:], "header"),
    (lambda rows: [], "empty"),
])
def test_garbled_waveform_fails(garble, message):
    with pytest.raises(OscillationError, match=message):
        oscillation.measure("".join(garble(lines(*square()))), VDD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OscillationError, match="extracted netlist of .* is missing"):
        oscillation.netlists(STRUCTURES["ring_cmc31"], tmp_path)


def test_unknown_ring_fails():
    with pytest.raises(SystemExit, match="no structure named ring_none"):
        oscillation.main(["ring_none"])


@pytest.mark.parametrize("line, message", [
    (".include missing.spice", "ngspice failed .*missing.spice"),
    ("r2 a b", "ngspice failed .*not a valid resistor"),
])
def test_ngspice_error_fails(tmp_path, line, message):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken deck\nv1 a 0 1\nr1 a 0 1k\n{line}\n.control\ntran 1n 10n\nquit\n.endc\n.end\n")
    with pytest.raises(OscillationError, match=message):
        oscillation.run(deck)


def test_ngspice_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(oscillation, "TIMEOUT", 1)
    deck = tmp_path / "long.sp"
    deck.write_text("* long deck\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n"
                    "tran 1f 1m 0 1f\nquit\n.endc\n.end\n")
    with pytest.raises(OscillationError, match="did not finish within 1 s"):
        oscillation.run(deck)


@pytest.fixture(scope="module")
def ngspice_and_extracted_netlists():
    assert shutil.which("ngspice"), "the oscillation check needs ngspice on PATH"
    for cell in dict.fromkeys(one.cell for one in STRUCTURES["ring_cmc31"].others):
        if not spice.extracted(cell).is_file():
            subprocess.run(["signoff", "extract", "signoff/abr.toml", cell], cwd=ROOT, check=True)


def test_ring_cmc31_oscillates_in_ngspice(ngspice_and_extracted_netlists):
    """The whole check on the extracted cells at tt, about three minutes of one ngspice thread."""
    structure = STRUCTURES["ring_cmc31"]
    chosen, figures = oscillation.check("ring_cmc31", "tt")
    assert chosen.name == "tt_025C_1v80"
    assert figures.share >= oscillation.SWING
    assert figures.period == approx(oscillation.expected_period(structure), rel=0.25)
