import os
import pathlib
import subprocess

import pytest

from abrisk import pins
from cells import abr_fa_cmc, schematic

CASES = pathlib.Path(__file__).parent / "cases" / "pins"
ROOT = pathlib.Path(__file__).resolve().parents[1]
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def check(name):
    macro = pins.read_lef(CASES / f"{name}.lef")[name]
    return pins.problems(macro, pins.Rules())


@pytest.mark.parametrize("name", ["pin_on_track", "pin_reaches_track"])
def test_pin_at_the_limit_passes(name):
    assert check(name) == []


@pytest.mark.parametrize("name, message", [
    ("pin_blocked", "no track point where met1 keeps 0.14 um from another net"),
    ("pin_off_track", "covers no li1 track"),
    ("pin_on_met1", "is on met1, not on li1 alone"),
])
def test_pin_past_the_limit_fails(name, message):
    found = check(name)
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("name, message", [
    ("garbled_size", "cannot read 'SIZE 1.380 2.720 ;'"),
    ("unknown_statement", "cannot read 'WEIGHT 3 ;'"),
    ("unclosed", "is not closed"),
    ("missing", "not found"),
])
def test_unreadable_lef_fails(name, message):
    with pytest.raises(pins.PinError, match=message):
        pins.read_lef(CASES / f"{name}.lef")


def test_command_fails_on_a_broken_pin(capsys):
    with pytest.raises(SystemExit, match="1 of 2 files break the pin rule"):
        pins.main([str(CASES / "pin_on_track.lef"), str(CASES / "pin_on_met1.lef")])
    assert "pin_on_track: pass" in capsys.readouterr().out


@pytest.mark.parametrize("k_c1, k_c2", [(1.0, 1.0), (1.0, 10.0), (10.0, 1.0), (10.0, 10.0), (4.0, 4.0)])
def test_pin_rule_holds_on_the_generated_cell(tmp_path, k_c1, k_c2):
    gds = abr_fa_cmc.generate(k_c1, k_c2).write(tmp_path)
    name, text = schematic.fill(k_c1, k_c2)
    (tmp_path / f"{name}.spice").write_text(text)
    lef = tmp_path / f"{name}.lef"
    environment = dict(os.environ, CELL=name, GDS=str(gds), SPICE=str(tmp_path / f"{name}.spice"), OUT=str(lef))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "tech/write_lef.tcl")],
                   env=environment, cwd=ROOT, check=True, capture_output=True, timeout=120)
    macro = pins.read_lef(lef)[name]
    rules = pins.Rules()
    assert pins.problems(macro, rules) == []
    assert len(pins.free_tracks(macro, rules)) == 8


@pytest.mark.parametrize("cell, tracks", [("abr_inv_1", 12), ("abr_inv_4", 12), ("abr_clkbuf_8", 12), ("abr_fa_cmc_1", 8)])
def test_pin_rule_holds_on_the_committed_abstracts(cell, tracks):
    macro = pins.read_lef(ROOT / "lef" / f"{cell}.lef")[cell]
    rules = pins.Rules()
    assert pins.problems(macro, rules) == []
    assert len(pins.free_tracks(macro, rules)) == tracks
