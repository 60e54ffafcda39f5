import gdstk
import pytest

from cells import abr_inv
from tech import TechError
from conftest import approx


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


def gate_widths(path):
    """Gate widths (um) of each diffusion region: poly crossings counted over diffusion."""
    import numpy as np
    cell = gdstk.read_gds(str(path)).top_level()[0]
    diffusion = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (65, 20)]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (66, 20)]
    found = []
    for region in diffusion:
        crossings = gdstk.boolean(region, poly, "and")
        found.append(sorted(round(float(np.ptp(gate.points[:, 1])), 3) for gate in crossings))
    return found


def test_inverter_4_carries_four_unit_widths(tmp_path):
    abr_inv.main(["--drive", "4", "--out", str(tmp_path)])
    for gates in gate_widths(tmp_path / "abr_inv_4.gds"):
        assert len(gates) == 3
        assert sum(gates) == approx(4 * 0.42)


def test_clock_buffer_builds(tmp_path):
    from cells import abr_clkbuf
    abr_clkbuf.main(["--drive", "8", "--out", str(tmp_path)])
    cell = gdstk.read_gds(str(tmp_path / "abr_clkbuf_8.gds")).top_level()[0]
    assert sorted(label.text for label in cell.labels) == ["A", "VGND", "VGND", "VNB", "VPB", "VPWR", "X"]
    widths = sorted(sum(gates) for gates in gate_widths(tmp_path / "abr_clkbuf_8.gds"))
    assert widths == approx(sorted([3 * 0.42, 3 * 1.0, 8 * 0.55, 8 * 1.0]))


def test_undrawn_clock_buffer_fails():
    from cells import abr_clkbuf
    with pytest.raises(TechError, match="drive 4 is not drawn"):
        abr_clkbuf.generate(4)


def test_first_drain_needs_room_for_its_detour():
    from cells.stages import W_MIN, Layout, Stage
    from tech import Tech
    tech = Tech()
    Layout("wide_enough", tech, 3).stage(Stage(1, W_MIN, W_MIN), 1, input_pin="A")
    with pytest.raises(TechError, match="no room for the first drain's detour between 945 and 775 nm"):
        Layout("too_narrow", tech, 2).stage(Stage(1, W_MIN, W_MIN), 1, input_pin="A")


def pin_shapes(path, text):
    """Bounding boxes (um) of the li1 pin shapes under the labels named text."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    points = [label.origin for label in cell.labels if label.text == text and (label.layer, label.texttype) == (67, 5)]
    found = []
    for (x0, y0), (x1, y1) in shapes(path, 67, 16):
        if any(x0 <= x <= x1 and y0 <= y <= y1 for x, y in points):
            found.append(tuple(round(value, 3) for value in (x0, y0, x1, y1)))
    return found


@pytest.mark.parametrize("drive, box", [(1, (0.945, 0.51, 1.235, 1.86)), (4, (0.945, 1.075, 2.155, 1.275))])
def test_output_label_is_one_li1_rectangle(tmp_path, drive, box):
    abr_inv.main(["--drive", str(drive), "--out", str(tmp_path)])
    assert pin_shapes(tmp_path / f"abr_inv_{drive}.gds", "Y") == [box]
