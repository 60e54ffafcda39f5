import pytest

from abrisk import energy_check, spice
from abrisk.energy_check import EPS0, Constants, EnergyCheckError

VDD = 1.8
COUNT = 56
FEMTO = 1e-15
LOW, HIGH = 0.7, 1.4
CONSTANTS = Constants(toxe=4e-9, epsrox=4.0, cgso=2e-10, cgdo=3e-10, cjs=1e-3, cjsws=1e-10, cjswgs=2e-10)

TINY = """\
* tiny cell
.subckt tiny A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.2
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15
C0 Y VGND 1f
C1 Y A 0.5f
.ends tiny
"""


def rising_once(levels):
    return energy_check.estimate({"n": FEMTO}, {"n": levels}, VDD, COUNT)


def test_one_rise_of_full_swing():
    found = rising_once([0.0] * 28 + [VDD] * 28)
    assert found.energy == pytest.approx(FEMTO * VDD ** 2 / COUNT)
    assert found.energy == pytest.approx(found.switched * VDD ** 2 / 2)


def test_falls_add_nothing():
    # two falls of half a swing, and the rise from the last level back to the first
    found = rising_once([VDD] * 10 + [VDD / 2] * 10 + [0.0] * 36)
    assert found.energy == pytest.approx(FEMTO * VDD ** 2 / COUNT)


def test_partial_swing_counts_with_its_swing():
    found = rising_once([0.0] * 20 + [0.6] * 36)
    assert found.energy == pytest.approx(FEMTO * 0.6 * VDD / COUNT)


def test_shares_follow_charge():
    found = energy_check.estimate({"a": FEMTO, "b": 3 * FEMTO}, {"a": [0.0, VDD] * 28, "b": [0.0] * 55 + [VDD]},
                                  VDD, COUNT)
    assert found.shares["a"] == pytest.approx(28 / 31)
    assert found.shares["b"] == pytest.approx(3 / 31)


@pytest.mark.parametrize("count", [COUNT - 1, COUNT + 1])
def test_wrong_number_of_levels_fails(count):
    with pytest.raises(EnergyCheckError, match="levels where the walk has 56 transitions"):
        rising_once([0.0] * (count - 1) + [VDD])


def test_net_without_capacitance_fails():
    with pytest.raises(EnergyCheckError, match="net n has no capacitance"):
        energy_check.estimate({"n": 0.0}, {"n": [0.0] * 28 + [VDD] * 28}, VDD, COUNT)


def test_net_without_levels_fails():
    with pytest.raises(EnergyCheckError, match="nets m have a capacitance or levels but not both"):
        energy_check.estimate({"n": FEMTO, "m": FEMTO}, {"n": [0.0] * 28 + [VDD] * 28}, VDD, COUNT)


def tiny(tmp_path, text=TINY):
    path = tmp_path / "tiny.spice"
    path.write_text(text)
    devices, capacitors = energy_check.read_elements(path, "tiny")
    return devices, capacitors, {device.name: CONSTANTS for device in devices}


def test_gate_term(tmp_path):
    devices, capacitors, constants = tiny(tmp_path)
    oxide = 4.0 * EPS0 / 4e-9
    expected = (oxide * 0.2e-6 + 5e-10) * 0.5e-6 + (oxide * 0.15e-6 + 5e-10) * 1e-6
    terms = energy_check.capacitance(devices, capacitors, constants, ["A"])["A"]
    assert terms.gate == pytest.approx(expected)
    assert (terms.junction, terms.load) == (0, 0)


def test_junction_term(tmp_path):
    # drains of w = 0.5 and 1 um, whose gate edges take cjswgs in place of cjsws
    devices, capacitors, constants = tiny(tmp_path)
    expected = (0.1e-12 + 0.3e-12) * 1e-3 + (0.5e-6 + 2e-6) * 1e-10 + (0.5e-6 + 1e-6) * 2e-10
    terms = energy_check.capacitance(devices, capacitors, constants, ["Y"])["Y"]
    assert terms.junction == pytest.approx(expected)
    assert terms.gate == 0


def test_wiring_term_counts_a_coupling_on_both_nets(tmp_path):
    devices, capacitors, constants = tiny(tmp_path)
    terms = energy_check.capacitance(devices, capacitors, constants, ["Y", "A"])
    assert terms["Y"].wiring == pytest.approx(1.5 * FEMTO)
    assert terms["A"].wiring == pytest.approx(0.5 * FEMTO)


def test_load_adds_the_gates_and_wiring_of_a_port(tmp_path):
    devices, capacitors, constants = tiny(tmp_path)
    terms = energy_check.capacitance(devices, capacitors, constants, ["Y"], {"Y": "A"})["Y"]
    assert terms.load == pytest.approx(energy_check.gate(devices, constants, "A") + 0.5 * FEMTO)
    assert terms.total == pytest.approx(terms.wiring + terms.junction + terms.load)


def test_net_on_no_element_fails(tmp_path):
    devices, capacitors, constants = tiny(tmp_path)
    with pytest.raises(EnergyCheckError, match="net nowhere has no capacitance"):
        energy_check.capacitance(devices, capacitors, constants, ["nowhere"])


NFET = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.2"
WIRE = "C0 Y VGND 1f"


@pytest.mark.parametrize("line, garbled, message", [
    (NFET, "X0 Y A VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.2", "transistor X0 has 3 terminals"),
    (NFET, NFET.replace("l=0.2", "l=0.2x"), "cannot read parameter 'l=0.2x'"),
    (NFET, NFET.replace(" as=0.2", ""), "lacks as"),
    (WIRE, "C0 Y VGND", "garbled line .C0 Y VGND."),
    (WIRE, "C0 Y VGND onef", "cannot read value .onef."),
    (WIRE, "C0 Y VGND -1f", "capacitor C0 of tiny is negative"),
    (WIRE, "R0 Y VGND 10", "has resistors"),
])
def test_garbled_netlist_line_fails(tmp_path, line, garbled, message):
    with pytest.raises(EnergyCheckError, match=message):
        tiny(tmp_path, TINY.replace(line, garbled))


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(TINY)
    with pytest.raises(EnergyCheckError, match="holds no complete .subckt other"):
        energy_check.read_elements(path, "other")
    with pytest.raises(EnergyCheckError, match="netlist of other is missing"):
        energy_check.read_elements(tmp_path / "other.spice", "other")


@pytest.mark.parametrize("corner, model, message", [
    ("ss_100C_1v60", "sky130_fd_pr__nfet_01v8", "constants are those of tt, not ss"),
    ("tt_025C_1v80", "sky130_fd_pr__nfet_01v8_lvt", "no capacitance constants for sky130_fd_pr__nfet_01v8_lvt"),
])
def test_constants_outside_the_table_fail(tmp_path, corner, model, message):
    devices, _, _ = tiny(tmp_path, TINY.replace("sky130_fd_pr__nfet_01v8", model))
    with pytest.raises(EnergyCheckError, match=message):
        energy_check.constants(devices, spice.corner(corner))


def test_oxide_capacitance_of_the_nfet():
    assert energy_check.KIT["sky130_fd_pr__nfet_01v8"].oxide == pytest.approx(8.325e-3, rel=1e-3)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(EnergyCheckError, match="unknown corner 'tt_nokit'"):
        energy_check.check(corner_name="tt_nokit", folder=tmp_path)


def test_energy_of_the_library_point_agrees_with_switched_charge(tmp_path):
    """E of abr_fa_cmc_1 at tt against C_sw VDD^2 / 2 of its switched nets (one sweep deck, about 10 s)."""
    found = energy_check.check(folder=tmp_path)
    # the input pins take a few percent of E, which the comparison leaves out
    assert 0 < found.input_share < 0.1
    assert found.supplied == pytest.approx(found.energy - found.input_energy)
    assert LOW <= found.ratio <= HIGH
    assert not LOW <= 2 * found.ratio <= HIGH
    assert not LOW <= found.ratio / 2 <= HIGH
    # the carry and sum swing from rail to rail
    for net in ("COUT_N", "SUM_N"):
        assert min(found.levels[net]) < 0.1 * VDD and max(found.levels[net]) > 0.9 * VDD
