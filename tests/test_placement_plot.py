import json

import pytest
from matplotlib import image

from abrisk import placement_plot
from abrisk.placement_plot import PlacementError
from conftest import ROOT

SMALL = ROOT / "tests" / "cases" / "placement_small.json"


def test_small_case_renders(tmp_path):
    png = placement_plot.draw(placement_plot.load(SMALL), tmp_path / "small.png")

    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 150_000
    assert image.imread(png).shape[1] == placement_plot.WIDTH_PX


def test_small_case_groups():
    layout = placement_plot.load(SMALL)
    groups = {instance["name"]: placement_plot.kind(instance) for instance in layout["instances"]}
    assert groups == {"s_inv_1": "library", "slot_0_0": "neutral", "u_inv_1": "kit"}


def test_missing_file(tmp_path):
    with pytest.raises(PlacementError, match="no placement file at .*absent.json"):
        placement_plot.load(tmp_path / "absent.json")


def test_no_rows(tmp_path):
    layout = json.loads(SMALL.read_text())
    layout["rows"] = []
    path = tmp_path / "no_rows.json"
    path.write_text(json.dumps(layout))

    with pytest.raises(PlacementError, match="no_rows.json has no rows"):
        placement_plot.load(path)

    del layout["rows"]
    path.write_text(json.dumps(layout))
    with pytest.raises(PlacementError, match="has no rows"):
        placement_plot.load(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(SMALL.read_text()[:200])
    with pytest.raises(PlacementError, match="is not valid JSON"):
        placement_plot.load(path)

    layout = json.loads(SMALL.read_text())
    layout["instances"][1]["width"] = "1.38"
    path.write_text(json.dumps(layout))
    with pytest.raises(PlacementError, match="instance 1 has no valid width"):
        placement_plot.load(path)


def test_command_line_exits_with_message(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        placement_plot.main([str(tmp_path / "absent.json"), str(tmp_path / "out.png")])
    assert str(stop.value.code).startswith("placement_plot: no placement file")
    assert not (tmp_path / "out.png").exists()

    placement_plot.main([str(SMALL), str(tmp_path / "out.png")])
    assert "wrote" in capsys.readouterr().out
