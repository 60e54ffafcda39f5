import importlib.util
import pathlib

import pytest

from abrisk import energy_check, spice
from abrisk.energy_check import EPS0, Constants, EnergyCheckError
from conftest import ROOT

CASES = ROOT / "tests/cases/energy_check"

VDD = 1.8
COUNT = 56
FEMTO = 1e-15
LOW, HIGH = 0.7, 1.4
CONSTANTS = Constants(toxe=4e-9, epsrox=4.0, cgso=2e-10, cgdo=3e-10, cjs=1e-3, cjsws=1e-10, cjswgs=2e-10)


def near(value, rel=1e-6):
    # pytest.approx alone allows 1e-12 absolute, which would pass any femto figure
    return pytest.approx(value, rel=rel, abs=0)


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
    assert found.energy == near(FEMTO * VDD ** 2 / COUNT)
    assert found.energy == near(found.switched * VDD ** 2 / 2)


def test_falls_add_nothing():
    # two falls of half a swing, and the rise from the last level back to the first
    found = rising_once([VDD] * 10 + [VDD / 2] * 10 + [0.0] * 36)
    assert found.energy == near(FEMTO * VDD ** 2 / COUNT)


def test_partial_swing_counts_with_its_swing():
    found = rising_once([0.0] * 20 + [0.6] * 36)
    assert found.energy == near(FEMTO * 0.6 * VDD / COUNT)


def test_shares_follow_charge():
    found = energy_check.estimate({"a": FEMTO, "b": 3 * FEMTO}, {"a": [0.0, VDD] * 28, "b": [0.0] * 55 + [VDD]},
                                  VDD, COUNT)
    assert found.shares["a"] == near(28 / 31)
    assert found.shares["b"] == near(3 / 31)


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
    assert terms.gate == near(expected)
    assert (terms.junction, terms.load) == (0, 0)


def test_junction_term(tmp_path):
    # drains of w = 0.5 and 1 um, whose gate edges take cjswgs in place of cjsws
    devices, capacitors, constants = tiny(tmp_path)
    expected = (0.1e-12 + 0.3e-12) * 1e-3 + (0.5e-6 + 2e-6) * 1e-10 + (0.5e-6 + 1e-6) * 2e-10
    terms = energy_check.capacitance(devices, capacitors, constants, ["Y"])["Y"]
    assert terms.junction == near(expected)
    assert terms.gate == 0


def test_wiring_term_counts_a_coupling_on_both_nets(tmp_path):
    devices, capacitors, constants = tiny(tmp_path)
    terms = energy_check.capacitance(devices, capacitors, constants, ["Y", "A"])
    assert terms["Y"].wiring == near(1.5 * FEMTO)
    assert terms["A"].wiring == near(0.5 * FEMTO)


def test_load_adds_the_gates_and_wiring_of_a_port(tmp_path):
    devices, capacitors, constants = tiny(tmp_path)
    terms = energy_check.capacitance(devices, capacitors, constants, ["Y"], {"Y": "A"})["Y"]
    assert terms.load == near(energy_check.gate(devices, constants, "A") + 0.5 * FEMTO)
    assert terms.total == near(terms.wiring + terms.junction + terms.load)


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
    (WIRE, "R0 Y VGND", "garbled line .R0 Y VGND."),
    (WIRE, "R0 Y m 10 20", "garbled line .R0 Y m 10 20."),
    (WIRE, "R0 Y m tenk", "cannot read value .tenk."),
    (WIRE, "R0 Y m 0", "resistor R0 of tiny is not positive"),
    (WIRE, "R0 Y m -10", "resistor R0 of tiny is not positive"),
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


# resistive netlists

def joined(resistors, ports=("A", "Y")):
    nodes = {node for _, pair, _ in resistors for node in pair}
    return spice.Netlist(pathlib.Path("joined.spice"), "joined", ports, tuple(sorted(nodes - set(ports))),
                         resistors=tuple(resistors))


def both_orders(pairs):
    resistors = [(f"R{index}", pair, 10.0) for index, pair in enumerate(pairs)]
    flipped = [(name, pair[::-1], value) for name, pair, value in reversed(resistors)]
    return [joined(resistors), joined(flipped)]


@pytest.mark.parametrize("netlist", both_orders([("A__t0", "A"), ("A__t0", "m")]))
def test_net_takes_the_name_of_its_port(netlist):
    assert set(energy_check.merged(netlist).values()) == {"A", "Y"}
    assert energy_check.internal(netlist) == []


@pytest.mark.parametrize("netlist", both_orders([("n__t1", "n__t0"), ("n", "n__t0")]))
def test_net_without_a_port_takes_the_name_that_magic_keeps(netlist):
    assert energy_check.internal(netlist) == ["n"]


@pytest.mark.parametrize("netlist", both_orders([("m__b", "m__a")]))
def test_net_without_a_kept_name_takes_its_first_node(netlist):
    assert energy_check.internal(netlist) == ["m__a"]


@pytest.mark.parametrize("line", ["R0 Y VGND 10", "R0 VGND Y 10"])
def test_resistor_between_two_ports_fails_with_one_line(tmp_path, line):
    with pytest.raises(EnergyCheckError) as error:
        tiny(tmp_path, TINY.replace(WIRE, line))
    assert str(error.value) == f"{tmp_path / 'tiny.spice'}: resistors of tiny join ports Y and VGND, which the " \
                               f"estimate would short"


def case(name):
    return spice.read_netlist(CASES / f"{name}.spice", "inv")


def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("energy_check_cases", CASES / "make_cases.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    script.main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    assert written == sorted(path.name for path in CASES.glob("*.spice")) == ["inv_c.spice", "inv_rc.spice"]
    for name in written:
        text = (tmp_path / name).read_text()
        assert text.startswith("* generated by tests/cases/energy_check/make_cases.py")
        assert text == (CASES / name).read_text()


def test_resistive_inverter_switches_the_capacitance_of_the_lumped_one():
    found = {}
    for name in ("inv_c", "inv_rc"):
        netlist = case(name)
        devices, capacitors = energy_check.elements(netlist)
        constants = {device.name: CONSTANTS for device in devices}
        terms = energy_check.capacitance(devices, capacitors, constants, energy_check.internal(netlist) + ["Y"],
                                         {"Y": "A"})
        levels = {"n": [0.0, 0.3] * 28, "Y": [0.0, VDD] * 28}
        found[name] = terms, energy_check.estimate({net: value.total for net, value in terms.items()}, levels,
                                                   VDD, COUNT)
    (lumped, lumped_estimate), (resistive, resistive_estimate) = found["inv_c"], found["inv_rc"]
    assert list(resistive) == list(lumped) == ["n", "Y"]
    # the generator's wiring of each net, with the load copy's pin A on Y
    assert resistive["n"].wiring == near(0.3 * FEMTO)
    assert resistive["Y"].wiring == near(1.3 * FEMTO)
    for net, terms in lumped.items():
        for term in ("wiring", "gate", "junction", "load"):
            assert getattr(resistive[net], term) == near(getattr(terms, term)), (net, term)
    assert resistive_estimate.switched == near(lumped_estimate.switched)
    assert resistive_estimate.energy == near(lumped_estimate.energy)


def test_probe_of_a_split_net_is_a_node_of_the_netlist():
    netlist = case("inv_rc")
    assert energy_check.internal(netlist) == ["n"]
    assert "n" in netlist.internal and "n__t0" in netlist.internal


@pytest.mark.parametrize("corner, model, message", [
    ("ss_100C_1v60", "sky130_fd_pr__nfet_01v8", "constants are those of tt, not ss"),
    ("tt_025C_1v80", "sky130_fd_pr__nfet_01v8_lvt", "no capacitance constants for sky130_fd_pr__nfet_01v8_lvt"),
])
def test_constants_outside_the_table_fail(tmp_path, corner, model, message):
    devices, _, _ = tiny(tmp_path, TINY.replace("sky130_fd_pr__nfet_01v8", model))
    with pytest.raises(EnergyCheckError, match=message):
        energy_check.constants(devices, spice.corner(corner))


def test_oxide_capacitance_of_the_nfet():
    assert energy_check.KIT["sky130_fd_pr__nfet_01v8"].oxide == near(8.325e-3, rel=1e-3)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(EnergyCheckError, match="unknown corner 'tt_nokit'"):
        energy_check.check(corner_name="tt_nokit", folder=tmp_path)


def test_unknown_extraction_fails(tmp_path):
    with pytest.raises(EnergyCheckError, match="unknown extraction 'lumped', not one of c, rc"):
        energy_check.check(folder=tmp_path, extraction="lumped")


# command line

LIBRARY_CELL = "abr_fa_cmc_1"


@pytest.mark.parametrize("text, cause", [
    (TINY.replace("tiny", LIBRARY_CELL).replace(WIRE, "R0 Y VGND 10"),
     "resistors of abr_fa_cmc_1 join ports Y and VGND, which the estimate would short"),
    (TINY.replace("tiny", LIBRARY_CELL).replace(WIRE, "R0 Y m"), "garbled line 'R0 Y m'"),
    (None, "resistive netlist of abr_fa_cmc_1 is missing at"),
], ids=["short", "garbled", "missing"])
def test_command_line_fails_with_one_line(tmp_path, monkeypatch, capsys, text, cause):
    path = tmp_path / f"{LIBRARY_CELL}.spice"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(energy_check.spice, "EXTRACTED_RC", tmp_path)
    with pytest.raises(SystemExit) as stop:
        energy_check.main(["--folder", str(tmp_path / "deck")])
    message = str(stop.value.code)
    assert message.startswith("energy check: ") and "\n" not in message
    assert str(path) in message and cause in message
    assert "simulating" not in capsys.readouterr().out


# the library point on both extractions

# C_sw of the two extractions may differ by this share, far less than a lost or doubled net
AGREE = 0.05


@pytest.fixture(scope="module")
def library_checks(tmp_path_factory):
    found = {}

    def run(extraction):
        if extraction not in found:
            found[extraction] = energy_check.check(folder=tmp_path_factory.mktemp(extraction), extraction=extraction)
        return found[extraction]
    return run


def library_capacitance(extraction):
    netlist = spice.read_netlist(energy_check.netlist_of(LIBRARY_CELL, extraction), LIBRARY_CELL)
    devices, capacitors = energy_check.elements(netlist)
    found = energy_check.constants(devices, spice.corner("tt_025C_1v80"))
    nets = energy_check.probes(netlist)
    return netlist, nets, energy_check.capacitance(devices, capacitors, found, nets, energy_check.LOADS)


def test_resistive_probes_name_nodes_of_the_netlist_and_the_lumped_nets():
    lumped, lumped_probes, _ = library_capacitance("c")
    resistive, resistive_probes, _ = library_capacitance("rc")
    assert resistive.resistors and not lumped.resistors
    assert resistive_probes == lumped_probes
    for net in energy_check.internal(resistive):
        assert net in resistive.internal


def test_net_capacitance_of_both_extractions_agrees():
    _, _, lumped = library_capacitance("c")
    _, _, resistive = library_capacitance("rc")
    for net, terms in lumped.items():
        assert resistive[net].total == near(terms.total, rel=AGREE), net
    assert sum(terms.total for terms in resistive.values()) == near(
        sum(terms.total for terms in lumped.values()), rel=AGREE)


def test_switched_capacitance_of_both_extractions_agrees(library_checks):
    lumped, resistive = library_checks("c"), library_checks("rc")
    assert resistive.estimate.switched == near(lumped.estimate.switched, rel=AGREE)
    assert not resistive.estimate.switched == near(2 * lumped.estimate.switched, rel=AGREE)


@pytest.mark.parametrize("extraction", ["c", "rc"])
def test_energy_of_the_library_point_agrees_with_switched_charge(library_checks, extraction):
    """E of abr_fa_cmc_1 at tt against C_sw VDD^2 / 2 of its switched nets (one sweep deck for each extraction,
    about 15 s)."""
    found = library_checks(extraction)
    assert found.extraction == extraction
    # the input pins take a few percent of E, which the comparison leaves out
    assert 0 < found.input_share < 0.1
    assert found.supplied == near(found.energy - found.input_energy)
    assert LOW <= found.ratio <= HIGH
    assert not LOW <= 2 * found.ratio <= HIGH
    assert not LOW <= found.ratio / 2 <= HIGH
    # the carry and sum swing from rail to rail
    for net in ("COUT_N", "SUM_N"):
        assert min(found.levels[net]) < 0.1 * VDD and max(found.levels[net]) > 0.9 * VDD
