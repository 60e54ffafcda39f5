import gdstk
import pytest

from cells import abr_inv
from tech import TechError


def shapes(path, layer, datatype):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def test_inverter_builds(tmp_path):
    abr_inv.main(["--drive", "1", "--out", str(tmp_path)])
    path = tmp_path / "abr_inv_1.gds"
    cell = gdstk.read_gds(str(path)).top_level()[0]
    assert cell.name == "abr_inv_1"
    (x0, y0), (x1, y1) = shapes(path, 235, 4)[0]
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (1.38, 5.44)
    labels = sorted(label.text for label in cell.labels)
    assert labels == ["A", "VGND", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_inverter_devices_are_w_min(tmp_path):
    abr_inv.main(["--out", str(tmp_path)])
    diffusion = shapes(tmp_path / "abr_inv_1.gds", 65, 20)
    assert len(diffusion) == 2
    assert all(round(top - bottom, 3) == 0.42 for (_, bottom), (_, top) in diffusion)


def test_pins_sit_on_li1_tracks(tmp_path):
    abr_inv.main(["--out", str(tmp_path)])
    for (x0, _), (x1, _) in shapes(tmp_path / "abr_inv_1.gds", 67, 16):
        assert any(x0 <= 0.23 + 0.46 * track <= x1 for track in range(3))


def test_undrawn_drive_fails():
    with pytest.raises(TechError, match="drive 2 is not drawn"):
        abr_inv.generate(2)
