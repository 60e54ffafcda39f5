import dataclasses
import subprocess

import pytest

from abrisk import fo4, spice
from abrisk.fo4 import Fo4Error
from conftest import ROOT

TT = "tt_025C_1v80"
BOUND = 0.35

INVERTER = """\
* small inverter
.subckt abr_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VGND 3.974e-17
Cw4 A Y 3.098e-17
.ends abr_inv_1
"""

# both gates sit on VGND, so the output stays at VPWR whatever A does
STUCK = """\
* inverter that never switches
.subckt abr_stuck A VGND VNB VPB VPWR Y
X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 A VGND 1e-15
.ends abr_stuck
"""


def extract(cell):
    if not spice.extracted(cell).is_file():
        subprocess.run(["signoff", "extract", "signoff/abr.toml", cell], cwd=ROOT, check=True)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    extract("abr_inv_1")
    return fo4.simulate("abr_inv_1", TT, folder=tmp_path_factory.mktemp("fo4"))


def off_by(simulated, estimate):
    return abs(simulated / estimate - 1)


def test_fo4_delay_agrees_with_slope_estimate(inverter):
    estimate = inverter.estimate
    assert off_by(inverter.rise, estimate.slope_rise) < BOUND
    assert off_by(inverter.fall, estimate.slope_fall) < BOUND
    assert off_by(inverter.mean, estimate.slope) < BOUND

    # the bound catches a factor of 2 and swapped edges
    assert off_by(2 * inverter.mean, estimate.slope) > BOUND
    assert off_by(inverter.mean / 2, estimate.slope) > BOUND
    assert off_by(inverter.fall, estimate.slope_rise) > BOUND or off_by(inverter.rise, estimate.slope_fall) > BOUND


@pytest.mark.xfail(strict=False, reason="the RC estimate C_L VDD / (2 I_on) leaves out the slow driver edge, "
                                        "so it comes to about 0.6 of the simulated FO4 delay of abr_inv_1")
def test_fo4_delay_agrees_with_rc_estimate(inverter):
    estimate = inverter.estimate
    assert off_by(inverter.rise, estimate.rc_rise) < BOUND
    assert off_by(inverter.fall, estimate.rc_fall) < BOUND
    assert off_by(inverter.mean, estimate.rc) < BOUND


def test_switching_energy_agrees_with_switched_load(inverter):
    assert off_by(inverter.energy, inverter.estimate.load_energy) < BOUND
    assert inverter.energy_supply > 0


def test_alpha_power_recovers_its_law():
    currents = [2e-4 * (drive - 0.3) ** 1.3 for drive in fo4.DRIVES]
    vt, alpha = fo4.alpha_power(currents)
    assert vt == pytest.approx(0.3, abs=1e-6)
    assert alpha == pytest.approx(1.3, abs=1e-6)


def test_alpha_power_needs_growing_currents():
    with pytest.raises(Fo4Error, match="do not grow"):
        fo4.alpha_power([1e-4, 1e-4, 5e-5])


@pytest.mark.parametrize("offset, fails", [(0.0099, False), (0.0101, True)])
def test_output_settles_within_a_hundredth_of_vdd(offset, fails):
    chosen = fo4.corner(TT)
    values = {"a_start": chosen.vdd, "a_middle": 0, "y_start": 0, "y_middle": chosen.vdd,
              "y_stop": offset * chosen.vdd, "pout_middle": 0, "pout_stop": chosen.vdd}
    if fails:
        with pytest.raises(Fo4Error, match="y_stop .* not settled"):
            fo4.settled(values, chosen, "case")
    else:
        fo4.settled(values, chosen, "case")


def test_buffer_output_follows_its_input(tmp_path):
    extract("abr_clkbuf_8")
    buffer = fo4.simulate("abr_clkbuf_8", TT, folder=tmp_path)
    low, high = 0.01 * buffer.corner.vdd, 0.99 * buffer.corner.vdd
    assert not buffer.inverting and buffer.estimate is None
    assert buffer.values["a_start"] < low and buffer.values["y_start"] < low
    assert buffer.values["a_middle"] > high and buffer.values["y_middle"] > high
    assert 0 < buffer.rise < 1e-9 and 0 < buffer.fall < 1e-9


def test_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "abr_inv_1.spice"
    netlist.write_text(INVERTER.replace("A VGND VNB VPB VPWR Y", "VGND Y A VPWR VNB VPB"))
    ports = fo4.read_ports(netlist, "abr_inv_1")
    assert fo4.instance("abr_inv_1", ports, "dut", "a", "y") == "xdut 0 y a vdd 0 vdd abr_inv_1"

    netlist.write_text(INVERTER.replace("A VGND VNB VPB VPWR Y", "A VGND VNB VPB VPWR Z"))
    with pytest.raises(Fo4Error, match="ports of abr_inv_1 are A VGND VNB VPB VPWR Z"):
        fo4.read_ports(netlist, "abr_inv_1")


def test_unknown_pair_fails(tmp_path):
    out = tmp_path / "pairs.txt"
    with pytest.raises(SystemExit, match="pair 'abr_inv_4:nokit_fd_sc_hd__inv_4': kit 'nokit'"):
        fo4.main(["--corner", TT, "--pairs", "abr_inv_4:nokit_fd_sc_hd__inv_4", "--out", str(out)])
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Fo4Error, match="extracted netlist of abr_inv_1 is missing"):
        fo4.simulate("abr_inv_1", TT, netlist=tmp_path / "abr_inv_1.spice", folder=tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(INVERTER)
    assert fo4.read_netlist(good, "abr_inv_1") == good

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(INVERTER.replace("Cw4 A Y 3.098e-17", "Cw4 A Y"))
    with pytest.raises(Fo4Error, match=r"garbled.spice:6: garbled line 'Cw4 A Y'"):
        fo4.simulate("abr_inv_1", TT, netlist=garbled, folder=tmp_path / "run")


def test_unknown_corner_fails():
    with pytest.raises(Fo4Error, match="unknown corner 'nokit_tt'"):
        fo4.corner("nokit_tt")


def test_unknown_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n\n[[corner]]\nname = "nokit_tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(Fo4Error, match="kit 'nokit'"):
        fo4.corner("nokit_tt", limits)


def test_netlist_that_never_switches_fails(tmp_path):
    netlist = tmp_path / "abr_stuck.spice"
    netlist.write_text(STUCK)
    with pytest.raises(Fo4Error, match="ngspice failed .*delay_rise"):
        fo4.simulate("abr_stuck", TT, netlist=netlist, folder=tmp_path / "run")


def ngspice_output(skip=None, **values):
    lines = ["Circuit: * fo4 bench"]
    for name in fo4.expected_names():
        if name != skip:
            lines.append(f"RESULT {name} {values.get(name, '1.5e-11')}")
    return "\n".join(lines)


def test_complete_output_parses():
    assert fo4.parse_output(ngspice_output(), 0, "case")["delay_rise"] == 1.5e-11


@pytest.mark.parametrize("text, returncode, message", [
    (ngspice_output(skip="e_input"), 0, "no value of e_input"),
    (ngspice_output(delay_fall="1.2.3e-11"), 0, "cannot read 'RESULT delay_fall 1.2.3e-11'"),
    (ngspice_output(delay_fall=""), 0, "cannot read 'RESULT delay_fall'"),
    (ngspice_output(c_low="nan"), 0, "c_low is nan"),
    (ngspice_output() + "\nError: no such vector y", 0, "ngspice failed"),
    (ngspice_output(), 1, "ngspice exited with 1"),
])
def test_bad_output_fails(text, returncode, message):
    with pytest.raises(Fo4Error, match=message):
        fo4.parse_output(text, returncode, "case")


@pytest.mark.parametrize("wanted", ["rc", "c"])
def test_netlist_of_the_other_extraction_is_refused(tmp_path, wanted):
    text = INVERTER if wanted == "rc" else INVERTER.replace(".ends", "R0 Y Y_1 12.5\n.ends")
    (tmp_path / "abr_inv_1.spice").write_text(text)
    with pytest.raises(Fo4Error, match="no resistive extraction" if wanted == "rc" else "no capacitance-only"):
        fo4.simulate("abr_inv_1", TT, netlist=tmp_path / "abr_inv_1.spice", folder=tmp_path / "run", extraction=wanted)


def test_report_names_its_extraction_and_refuses_a_mixed_pair(inverter):
    assert fo4.first_line("fo4", [inverter]).endswith("on the c extraction.")
    other = dataclasses.replace(inverter, extraction="rc")
    for mixed in ([inverter, other], [other, inverter]):
        with pytest.raises(Fo4Error, match="mix the extractions c and rc"):
            fo4.first_line("fo4", mixed)


def test_committed_references_name_their_extraction():
    for process in ("tt", "ss"):
        assert (ROOT / "runs" / f"fo4_{process}.txt").read_text().splitlines()[0].endswith("on the rc extraction.")
        assert (ROOT / "runs" / f"fo4_{process}_c.txt").read_text().splitlines()[0].endswith("on the c extraction.")
