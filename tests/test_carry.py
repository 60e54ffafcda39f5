import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from abrisk import carry, spice
from abrisk.fo4 import Fo4Error
from conftest import approx, ROOT

TT = "tt_025C_1v80"
BOUND = carry.BOUND
MIRROR, KIT = carry.CELLS

# ports in another order than the extracted cells, to check that the bench reads them
SHUFFLED = """\
* shuffled adder
.subckt abr_fa_cmc_1 SUM_N VPWR CIN VGND COUT_N A VNB B VPB
X0 COUT_N CIN n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 SUM_N VGND 1e-16
.ends abr_fa_cmc_1
"""


def extract(cell):
    if not spice.extracted(cell).is_file():
        subprocess.run(["signoff", "extract", "signoff/abr.toml", cell], cwd=ROOT, check=True)


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carry")
    for cell in carry.CELLS:
        extract(cell)
    with ThreadPoolExecutor(max_workers=spice.SIMULATIONS) as pool:
        results = pool.map(lambda cell: carry.simulate(cell, TT, folder=folder / cell), carry.CELLS)
        return dict(zip(carry.CELLS, results))


def off_by(simulated, estimate):
    return abs(simulated / estimate - 1)


@pytest.mark.parametrize("cell", carry.CELLS)
def test_energy_agrees_with_switched_charge(ring, cell):
    result = ring[cell]
    assert off_by(result.energy, result.estimate) < BOUND

    # the bound catches a factor of 2
    assert off_by(2 * result.energy, result.estimate) > BOUND
    assert off_by(result.energy / 2, result.estimate) > BOUND

    # supply energy and VPWR charge times VDD are one quantity measured two ways
    assert result.energy_supply == approx(result.charge_supply * result.corner.vdd, rel=1e-3)


def levels(result):
    vdd = result.corner.vdd
    return {name: round(value / vdd) for name, value in result.values.items()
            if name.startswith(("cin_", "carry_")) and name.endswith(("_start", "_middle", "_stop"))
            and min(abs(value), abs(value - vdd)) < 0.01 * vdd}


def test_mirror_carry_falls_when_cin_rises(ring):
    result = ring[MIRROR]
    assert 0 < result.values["carry_fall"] - result.values["cin_rise"] < 1e-9
    assert levels(result) == {"cin_start": 1, "cin_middle": 0, "cin_stop": 1,
                              "carry_start": 0, "carry_middle": 1, "carry_stop": 0}
    assert 0 < result.rise < 1e-9 and 0 < result.fall < 1e-9


def test_kit_carry_rises_when_cin_rises(ring):
    result = ring[KIT]
    assert 0 < result.values["carry_rise"] - result.values["cin_rise"] < 1e-9
    assert levels(result) == {"cin_start": 0, "cin_middle": 1, "cin_stop": 0,
                              "carry_start": 0, "carry_middle": 1, "carry_stop": 0}
    assert 0 < result.rise < 1e-9 and 0 < result.fall < 1e-9


@pytest.mark.parametrize("carry_port, level", [("COUT_N", 0.0), ("COUT", 1.8)])
def test_swapped_sense_fails(carry_port, level):
    netlist = carry.Netlist(ROOT / "case.spice", "case", ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR",
                                                         carry_port, "SUM"), ())
    values = {f"cin_{moment}": 0.0 for moment in ("start", "middle", "stop")}
    values |= {f"carry_{moment}": level for moment in ("start", "middle", "stop")}
    with pytest.raises(Fo4Error, match=f"{carry_port} of case does not"):
        carry.check_sense(netlist, values, 1.8, "case")


def test_ports_follow_the_subckt_line(tmp_path):
    path = tmp_path / "abr_fa_cmc_1.spice"
    path.write_text(SHUFFLED)
    netlist = carry.read_netlist(path, "abr_fa_cmc_1")
    assert netlist.inverting and netlist.internal == ("n1",)
    assert carry.instance(netlist, "dut") == "xdut sum vdd_dut cin gnd_dut carry vdd_dut gnd_dut gnd_dut vdd_dut " \
                                            "abr_fa_cmc_1"


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(Fo4Error, match="extracted netlist of abr_fa_cmc_1 is missing"):
        carry.simulate(MIRROR, TT, netlist=tmp_path / "abr_fa_cmc_1.spice", folder=tmp_path / "run")

    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    out = tmp_path / "carry.txt"
    with pytest.raises(SystemExit, match="extracted netlist of abr_fa_cmc_1 is missing"):
        carry.main(["--corner", TT, "--out", str(out)])
    assert not out.exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(Fo4Error, match="unknown corner 'nokit_tt'"):
        carry.simulate(MIRROR, "nokit_tt", folder=tmp_path / "run")

    out = tmp_path / "carry.txt"
    with pytest.raises(SystemExit, match="unknown corner 'nokit_tt'"):
        carry.main(["--corner", "nokit_tt", "--out", str(out)])
    assert not out.exists()


def shuffled(tmp_path, resistive):
    path = tmp_path / "abr_fa_cmc_1.spice"
    text = SHUFFLED.replace("Cw0 SUM_N VGND 1e-16\n", "Cw0 SUM_N VGND 1e-16\nR0 COUT_N COUT_N__1 12.5\n") if resistive \
        else SHUFFLED
    path.write_text(text)
    return path


@pytest.mark.parametrize("extraction", ["c", "rc"])
def test_netlist_of_the_extraction_asked_for_is_read(tmp_path, extraction):
    netlist = carry.read_netlist(shuffled(tmp_path, extraction == "rc"), MIRROR, extraction)
    assert netlist.extraction == extraction


@pytest.mark.parametrize("asked, found", [("rc", "no resistor"), ("c", "1 resistors")])
def test_netlist_of_the_other_extraction_is_refused(tmp_path, asked, found):
    path = shuffled(tmp_path, asked == "c")
    with pytest.raises(Fo4Error, match=f"abr_fa_cmc_1 has {found}, so it is not the {asked} extraction"):
        carry.read_netlist(path, MIRROR, asked)


def test_unknown_extraction_fails(tmp_path):
    with pytest.raises(Fo4Error, match="unknown extraction 'lumped', expected c or rc"):
        carry.extracted(MIRROR, "lumped")
    with pytest.raises(SystemExit):
        carry.main(["--extraction", "lumped", "--out", str(tmp_path / "carry.txt")])
    assert not (tmp_path / "carry.txt").exists()


def test_each_extraction_reads_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path / "c")
    monkeypatch.setattr(carry, "RESISTIVE", tmp_path / "rc")
    assert carry.extracted(MIRROR, "c") == tmp_path / "c" / "abr_fa_cmc_1.spice"
    assert carry.extracted(MIRROR, "rc") == tmp_path / "rc" / "abr_fa_cmc_1.spice"

    out = tmp_path / "carry.txt"
    with pytest.raises(SystemExit, match=f"missing at {tmp_path / 'rc'}/abr_fa_cmc_1.spice; run 'make extract-rc'"):
        carry.main(["--corner", TT, "--extraction", "rc", "--out", str(out)])
    assert not out.exists()


def result(cell, extraction):
    corner = spice.Corner(TT, "tt", 1.8, 25.0, ROOT / "models.spice")
    return carry.Result(cell, corner, extraction, "COUT_N", True, 300e-12, 200e-12, 30e-15, 2e-15, 0.1e-15, 17e-15,
                        8e-15, 10e-15, ROOT, {}, {"carry": 8e-15})


@pytest.mark.parametrize("extraction", ["c", "rc"])
def test_table_names_its_extraction(extraction):
    text = carry.report([result(MIRROR, extraction), result(KIT, extraction)], "python -m abrisk.carry")
    lines = text.splitlines()
    assert lines[0].endswith(f", on the {extraction} extraction ({carry.NAMES[extraction]}).")
    assert f"| {MIRROR} | {extraction} | COUT_N, inverting | 300.0 | 200.0 | 250.0 | 16.05 |" in lines


@pytest.mark.parametrize("mirror, kit", [("c", "rc"), ("rc", "c")])
def test_table_refuses_a_mixed_pair(mirror, kit):
    with pytest.raises(Fo4Error, match=f"cannot set {MIRROR} on {mirror}, {KIT} on {kit} beside each other"):
        carry.report([result(MIRROR, mirror), result(KIT, kit)], "python -m abrisk.carry")


def test_pieces_of_a_resistive_net_count_with_their_net(tmp_path):
    netlist = carry.read_netlist(shuffled(tmp_path, True), MIRROR, "rc")
    owners = {node: carry.owner(netlist, node) for node in
              ("carry", "sum", "dut_yp", "dut_yp__a_481_364t0", "dut_COUT_N__label3xt4", "dut_SUM_N__label4xn0",
               "dut_CIN__label2xt0", "dut_VPWR__label6xt3", "load_CIN__label2xt1", "load_yp", "load_COUT_N__label3xt0")}
    assert owners == {"carry": "carry", "sum": "sum", "dut_yp": "dut_yp", "dut_yp__a_481_364t0": "dut_yp",
                      "dut_COUT_N__label3xt4": "carry", "dut_SUM_N__label4xn0": "sum", "dut_CIN__label2xt0": None,
                      "dut_VPWR__label6xt3": None, "load_CIN__label2xt1": "carry", "load_yp": None,
                      "load_COUT_N__label3xt0": None}
