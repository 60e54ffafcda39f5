import pytest

from abrisk import spice
from abrisk.spice import SpiceError
from conftest import approx

INVERTER = """\
* small inverter
.subckt abr_inv_1 A VGND VNB VPB VPWR Y
X0 Y A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
R0 n1 VPWR 12.5
Cw0 A VGND 39.74a
.ends abr_inv_1
"""

LIMITS = """\
kit = "sky130"

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
"""


def netlist(tmp_path, text):
    path = tmp_path / "abr_inv_1.spice"
    path.write_text(text)
    return path


def test_netlist_gives_ports_and_internal_nodes(tmp_path):
    found = spice.read_netlist(netlist(tmp_path, INVERTER), "abr_inv_1")
    assert found.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert found.internal == ("n1",)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 A VGND 39.74a", "Cw0 A VGND", r"abr_inv_1.spice:6: garbled line 'Cw0 A VGND'"),
    ("Cw0 A VGND 39.74a", "Cw0 A VGND 39.74x", r"abr_inv_1.spice:6: cannot read value '39.74x'"),
    ("R0 n1 VPWR 12.5", "+ n1 VPWR 12.5", r"abr_inv_1.spice:5: garbled line"),
    (" w=0.42 l=0.15\nX1", "\nX1", r"abr_inv_1.spice:3: cannot read device .* no w and l"),
    ("w=0.42 l=0.15\nR0", "w=0.4.2 l=0.15\nR0", r"abr_inv_1.spice:4: cannot read parameter 'w=0.4.2'"),
    ("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8", "X1 sky130_fd_pr__nfet_01v8", r"abr_inv_1.spice:4: garbled instance"),
    (".ends abr_inv_1\n", "", "holds no complete .subckt abr_inv_1"),
    (".subckt abr_inv_1", ".subckt abr_inv_2", "holds no complete .subckt abr_inv_1"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_netlist(netlist(tmp_path, INVERTER.replace(old, new)), "abr_inv_1")


def test_netlist_without_devices_fails(tmp_path):
    text = "".join(line + "\n" for line in INVERTER.splitlines() if not line.startswith("X"))
    with pytest.raises(SpiceError, match="abr_inv_1 has no devices"):
        spice.read_netlist(netlist(tmp_path, text), "abr_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="extracted netlist of abr_inv_1 is missing"):
        spice.read_netlist(tmp_path / "abr_inv_1.spice", "abr_inv_1")


def test_corner_of_the_limits():
    chosen = spice.corner("ss_100C_1v60")
    assert (chosen.process, chosen.vdd, chosen.temp) == ("ss", 1.6, 100)
    assert chosen.models.is_file()


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown corner 'nokit_tt'"):
        spice.corner("nokit_tt")


def test_missing_models_section_fails(tmp_path, monkeypatch):
    models = tmp_path / "sky130A" / spice.MODELS
    models.parent.mkdir(parents=True)
    models.write_text(".lib tt\n.endl tt\n.lib ss\n.endl ss\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="has no section 'ff' for corner 'ff_n40C_1v95'"):
        spice.corner("ff_n40C_1v95", limits)


@pytest.mark.parametrize("text, value", [("1.5p", 1.5e-12), ("2meg", 2e6), ("-3e-2", -0.03), (".5f", 5e-16)])
def test_number_reads_scale_suffixes(text, value):
    assert spice.number(text) == approx(value)


def deck(tmp_path, control):
    path = tmp_path / "deck.sp"
    lines = ["* divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k"] + spice.control(control)
    path.write_text("\n".join(lines))
    return path


def test_run_gives_results_and_writes_its_log(tmp_path):
    values = spice.run(deck(tmp_path, ["op", "let half = v(b)", "echo RESULT half $&half"]), ["half"])
    assert values["half"] == approx(0.5)
    assert "RESULT half" in (tmp_path / "deck.log").read_text()


def test_ngspice_failure_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed .*nowhere"):
        spice.run(deck(tmp_path, ["op", "let half = v(nowhere)", "echo RESULT half $&half"]), ["half"])


def test_missing_result_fails(tmp_path):
    with pytest.raises(SpiceError, match="no value of half"):
        spice.run(deck(tmp_path, ["op"]), ["half"])


def test_non_zero_exit_fails():
    with pytest.raises(SpiceError, match="ngspice exited with 1 for case"):
        spice.parse("RESULT half 0.5\n", 1, "case", ["half"])


@pytest.mark.parametrize("value, fails", [("1.7e308", False), ("1.8e308", True)])
def test_result_just_past_the_largest_float_fails(value, fails):
    text = f"RESULT half {value}\n"
    if fails:
        with pytest.raises(SpiceError, match="half is 1.8e308 for case"):
            spice.parse(text, 0, "case", ["half"])
    else:
        assert spice.parse(text, 0, "case", ["half"])["half"] == 1.7e308


@pytest.mark.parametrize("text, message", [
    ("RESULT half\n", "cannot read 'RESULT half'"),
    ("RESULT half 0.5.1\n", "cannot read 'RESULT half 0.5.1'"),
    ("RESULT half 0.5\nRESULT half 0.5\n", "half is reported twice"),
])
def test_garbled_result_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse(text, 0, "case", ["half"])


def test_device_models_keep_the_continuous_models_of_the_section():
    lines = spice.device_models(spice.corner("tt_025C_1v80"))
    includes = [line for line in lines if line.startswith(".include")]
    assert includes and all("/continuous/" in line for line in includes)
    assert any("parameters_fet_tt.spice" in line for line in includes)
    assert ".param mc_mm_switch=0" in [line.lower() for line in lines]


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.param a=1\n.include continuous/models.spice\n.endl tt\n", "no section 'ss'"),
    (".lib ss\n.param a=1\n.include corners/ss.spice\n.endl ss\n", "includes no continuous models"),
    (".lib ss\n.param a=1\n.model odd nmos\n.endl ss\n", "cannot read line '.model odd nmos'"),
])
def test_garbled_models_section_fails(tmp_path, text, message):
    path = tmp_path / "models.lib.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.device_models(spice.Corner("ss_100C_1v60", "ss", 1.6, 100, path))


def test_run_reports_the_memory_of_its_process(tmp_path):
    usage = {}
    spice.run(deck(tmp_path, ["op", "let half = v(b)", "echo RESULT half $&half"]), ["half"], usage=usage)
    assert 1e6 < usage["memory"] < 2e9


def test_device_outside_the_continuous_models_fails(tmp_path):
    # sky130_fd_pr__special_nfet_01v8 comes only with the kit's legacy discrete models
    lines = spice.device_models(spice.corner("tt_025C_1v80")) + [
        "v1 d 0 1.8", "x1 d d 0 0 sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15"] + spice.control(
        ["op", "let current = i(v1)", "echo RESULT current $&current"])
    path = tmp_path / "deck.sp"
    path.write_text("* legacy device\n" + "\n".join(lines))
    with pytest.raises(SpiceError):
        spice.run(path, ["current"])


def test_netlist_gives_devices_and_parasitics(tmp_path):
    found = spice.read_netlist(netlist(tmp_path, INVERTER), "abr_inv_1")
    assert [(device.name, device.terminals, device.model) for device in found.devices] == [
        ("X0", ("Y", "A", "n1", "VPB"), "sky130_fd_pr__pfet_01v8_hvt"),
        ("X1", ("Y", "A", "VGND", "VNB"), "sky130_fd_pr__nfet_01v8")]
    assert found.devices[0].settings["w"] == approx(0.42)
    assert found.capacitors == (("Cw0", ("A", "VGND"), approx(39.74e-18)),)
    assert found.resistors == (("R0", ("n1", "VPWR"), 12.5),)


@pytest.mark.parametrize("resistors, wanted, message", [(0, "rc", "has no resistor, so it is no resistive extraction"),
                                                        (1, "c", "has 1 resistors, so it is no capacitance-only")])
def test_netlist_of_the_other_extraction_is_refused(tmp_path, resistors, wanted, message):
    text = INVERTER if resistors else INVERTER.replace("X0 Y A n1", "X0 Y A VPWR").replace("R0 n1 VPWR 12.5\n", "")
    read = spice.read_netlist(netlist(tmp_path, text), "abr_inv_1")
    with pytest.raises(SpiceError, match=message):
        spice.extraction_of(read, wanted)
    assert spice.extraction_of(read, "rc" if resistors else "c") is read


def test_unknown_extraction_is_refused(tmp_path):
    read = spice.read_netlist(netlist(tmp_path, INVERTER), "abr_inv_1")
    with pytest.raises(SpiceError, match="extraction 'lc' is none of c, rc"):
        spice.extraction_of(read, "lc")
    with pytest.raises(SpiceError, match="extraction 'lc' is none of c, rc"):
        spice.extracted("abr_inv_1", "lc")
