import pytest
import yaml

from tech import DEFAULT, Tech, TechError, Templates, snap
from conftest import ROOT


@pytest.fixture(scope="module")
def tech():
    return Tech()


def test_snap_just_past_a_grid_point():
    assert snap(461, 460, "up") == 920
    assert snap(461, 460, "down") == 460
    assert snap(459, 460, "nearest") == 460
    assert snap(690, 460, "nearest") == 920
    assert snap(689, 460, "nearest") == 460


def test_off_grid_placement_fails(tech):
    assert tech.on_grid(460, 460, "origin") == 460
    with pytest.raises(TechError, match="off the 460 nm grid"):
        tech.on_grid(465, 460, "origin")


def test_unknown_snap_mode():
    with pytest.raises(TechError, match="snap mode"):
        snap(10, 5, "sideways")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_at_the_band_limit_builds(tech, kind):
    band = tech.row[f"{kind}_band"]
    limit = band[1] - band[0]
    device = Templates(tech).mos.generate(name="m", params={"kind": kind, "fingers": 3, "w": limit})
    diff = device.native_elements["diff"].xy
    assert diff[1][1] - diff[0][1] == limit
    assert band[0] <= diff[0][1] and diff[1][1] <= band[1]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_past_the_band_limit_fails(tech, kind):
    band = tech.row[f"{kind}_band"]
    with pytest.raises(TechError, match="exceeds the .* diffusion band"):
        Templates(tech).mos.generate(name="m", params={"kind": kind, "fingers": 1, "w": band[1] - band[0] + 5})


def test_finger_below_the_model_bin_fails(tech):
    with pytest.raises(TechError, match="below 420 nm"):
        Templates(tech).mos.generate(name="m", params={"kind": "nmos", "fingers": 1, "w": 415})


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_bad_finger_count_fails(tech, fingers):
    with pytest.raises(TechError, match="finger count"):
        Templates(tech).mos.generate(name="m", params={"kind": "nmos", "fingers": fingers, "w": 420})


def test_fingers_carry_the_width(tech):
    device = Templates(tech).mos.generate(name="m", params={"kind": "pmos", "fingers": 4, "w": 420})
    gates = [key for key in device.native_elements if key.startswith("gate")]
    assert len(gates) == 4
    assert len([key for key in device.pins if key.startswith("sd")]) == 5


def test_missing_technology_file(tmp_path):
    with pytest.raises(TechError, match="not found"):
        Tech(tmp_path / "absent.yaml")


def test_garbled_technology_file():
    with pytest.raises(TechError, match="not valid YAML"):
        Tech(ROOT / "tests/cases/garbled_tech.yaml")


def test_technology_file_without_a_section(tmp_path):
    data = yaml.safe_load(DEFAULT.read_text())
    del data["rules"]
    path = tmp_path / "tech.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(TechError, match="lacks section 'rules'"):
        Tech(path)


def test_technology_file_without_a_rule(tmp_path):
    data = yaml.safe_load(DEFAULT.read_text())
    del data["rules"]["poly_endcap"]
    path = tmp_path / "tech.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(TechError, match="lacks poly_endcap"):
        Tech(path)


def test_technology_file_with_a_bad_layer(tmp_path):
    data = yaml.safe_load(DEFAULT.read_text())
    data["layers"]["li1"]["drawing"] = [67]
    path = tmp_path / "tech.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(TechError, match="li1/drawing"):
        Tech(path)


def test_kit_gds_numbers(tech):
    assert tech.gds("li1") == (67, 20)
    assert tech.gds("li1", "pin") == (67, 16)
    assert tech.gds("hvtp") == (78, 44)
    with pytest.raises(TechError):
        tech.gds("met9")


def test_well_spans_both_halves(tech):
    assert tech.mirror(tech.row["nwell"]) == [1305, 4135]


@pytest.mark.parametrize("value", [0, -48.2, "48.2", True])
def test_technology_file_with_a_bad_resistance(tmp_path, value):
    data = yaml.safe_load(DEFAULT.read_text())
    data["resistance"]["poly_sheet"] = value
    path = tmp_path / "tech.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(TechError, match="resistance 'poly_sheet' must be a positive number"):
        Tech(path)
