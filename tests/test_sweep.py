import pathlib

import pytest

from abrisk import pattern, points, sweep

WALK = pattern.eulerian()
PAIRS = pattern.transitions(WALK)
STARTS = sweep.schedule(WALK)
VDD = 1.8
PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT_N", "SUM_N")
POINT = sweep.Point("abr_fa_cmc_1", pathlib.Path("abr_fa_cmc_1.spice"), PORTS)


def settled_values(delay=lambda index: 200e-12, late=()):
    """Measures of one point whose carry follows the majority with the given delay after every changed input."""
    values = {"energy_0": 56 * 20e-15}
    for index, (before, after) in enumerate(PAIRS):
        values[f"end_0_{index}"] = VDD * pattern.majority(after)
        for bit, name in enumerate(pattern.INPUTS):
            values[f"end_{name.lower()}_0_{index}"] = VDD * (1 - after[bit])
    # crossings are times after the start of their transition
    for index in pattern.carry_toggling(PAIRS):
        before, after = PAIRS[index]
        arrival = 60e-12
        values[f"carry_0_{index}"] = arrival + delay(index)
        for bit, name in enumerate(pattern.INPUTS):
            if before[bit] != after[bit]:
                values[f"{name.lower()}_0_{index}"] = arrival + (400e-12 if (index, name) in late else 0)
    return values


def test_every_result_has_its_name():
    lines = sweep.measures(0, WALK, STARTS, VDD)
    reported = [line.split()[2] for line in lines if line.startswith("echo RESULT ")]
    assert sorted(reported) == sorted(sweep.names(0, WALK))


def test_crossings_are_reported_after_the_start_of_their_transition():
    lines = sweep.measures(0, WALK, STARTS, VDD)
    index = pattern.carry_toggling(PAIRS)[-1]
    at = lines.index(f"echo RESULT carry_0_{index} $&carry_0_{index}_after")
    assert lines[at - 1] == f"let carry_0_{index}_after = carry_0_{index} - {STARTS[index]:.6g}"


def test_deck_saves_only_what_its_measures_read(tmp_path):
    path, _ = sweep.deck([POINT], sweep.spice.corner("tt_025C_1v80"), tmp_path, WALK)
    text = path.read_text()
    save = next(line for line in text.splitlines() if line.startswith("save "))
    read = set()
    for line in sweep.measures(0, WALK, STARTS, VDD):
        if line.startswith("meas "):
            read.add(line.split("v(", 1)[1].split(")", 1)[0])
    assert {vector[2:-1] for vector in save.split()[1:]} == read


def test_figures_take_the_worst_transition_and_the_ring_arc():
    toggling = pattern.carry_toggling(PAIRS)
    worst = toggling[7]
    ring = [k for k in toggling if PAIRS[k][0][:2] == (0, 1) and PAIRS[k][1][:2] == (0, 1)]
    delay = {k: 200e-12 for k in toggling}
    delay[worst] = 350e-12
    delay[ring[0]], delay[ring[1]] = 240e-12, 260e-12
    found = sweep.figures(settled_values(lambda k: delay[k]), 0, WALK, STARTS, VDD)
    assert found["delay"] == pytest.approx(350e-12)
    assert found["ring_delay"] == pytest.approx(250e-12)
    assert found["energy"] == pytest.approx(20e-15)


def test_input_that_arrives_after_the_carry_is_not_its_cause():
    # transition with all three inputs changing; a late input would give a negative delay
    index = next(k for k in pattern.carry_toggling(PAIRS) if sum(a != b for a, b in zip(*PAIRS[k])) == 3)
    changed = [name for bit, name in enumerate(pattern.INPUTS) if PAIRS[index][0][bit] != PAIRS[index][1][bit]]
    found = sweep.figures(settled_values(late={(index, changed[0])}), 0, WALK, STARTS, VDD)
    assert found["delays"][index] == pytest.approx(200e-12)


@pytest.mark.parametrize("early", [0, 1])
def test_carry_before_every_input_takes_the_earliest(early):
    # two inputs change and both cross half of VDD after the carry, in either order
    index = next(k for k in pattern.carry_toggling(PAIRS) if sum(a != b for a, b in zip(*PAIRS[k])) == 2)
    changed = [name for bit, name in enumerate(pattern.INPUTS) if PAIRS[index][0][bit] != PAIRS[index][1][bit]]
    values = settled_values()
    carry = values[f"carry_0_{index}"]
    values[f"{changed[early].lower()}_0_{index}"] = carry + 4e-12
    values[f"{changed[1 - early].lower()}_0_{index}"] = carry + 20e-12
    found = sweep.figures(values, 0, WALK, STARTS, VDD)
    assert found["delays"][index] == pytest.approx(-4e-12)
    assert found["delay"] == pytest.approx(200e-12)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_input_must_settle_within_a_tenth_of_vdd(offset, passes):
    values = settled_values()
    values["end_cin_0_5"] += offset * VDD if values["end_cin_0_5"] == 0 else -offset * VDD
    if passes:
        sweep.figures(values, 0, WALK, STARTS, VDD)
    else:
        with pytest.raises(sweep.SweepError, match="input CIN has not settled at the end of transition 5"):
            sweep.figures(values, 0, WALK, STARTS, VDD)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_carry_must_settle_within_a_tenth_of_vdd(offset, passes):
    values = settled_values()
    values["end_0_3"] += offset * VDD if pattern.majority(PAIRS[3][1]) == 0 else -offset * VDD
    if passes:
        sweep.figures(values, 0, WALK, STARTS, VDD)
    else:
        with pytest.raises(sweep.SweepError, match="the carry has not settled at the end of transition 3"):
            sweep.figures(values, 0, WALK, STARTS, VDD)


def test_carry_that_switches_too_late_fails():
    index = pattern.carry_toggling(PAIRS)[0]
    with pytest.raises(sweep.SweepError, match=f"does not switch within transition {index}"):
        sweep.figures(settled_values(lambda k: sweep.STEP if k == index else 200e-12), 0, WALK, STARTS, VDD)


def test_circuit_drives_and_loads_the_device_with_copies():
    lines = sweep.circuit(POINT, 0, WALK, STARTS, VDD)
    copies = [line for line in lines if line.startswith("x")]
    assert len(copies) == 6 and sum(line.startswith("xdut_0 ") for line in copies) == 1
    assert "xdut_0 pin_a_0 pin_b_0 pin_cin_0 0 0 vs_0 vs_0 carry_0 sum_0 abr_fa_cmc_1" in lines
    assert sum(line.startswith("vin_") and line.endswith(" 0") for line in lines) == 3


def test_port_without_a_net_fails():
    point = sweep.Point("odd", pathlib.Path("odd.spice"), PORTS + ("EXTRA",))
    with pytest.raises(sweep.SweepError, match="port EXTRA of odd has no net"):
        sweep.circuit(point, 0, WALK, STARTS, VDD)


def test_source_follows_one_bit_of_the_walk():
    text = sweep.source([(0, 0, 0), (1, 0, 0), (1, 0, 1)], [1e-9, 2e-9], 0, VDD)
    assert text == "pwl(0 0 1e-09 0 1.1e-09 1.8)"


def test_reference_is_the_fo4_row_of_abr_inv_1(tmp_path):
    d_ref, e_ref = sweep.reference()
    assert 50e-12 < d_ref < 500e-12 and 1e-15 < e_ref < 100e-15
    path = tmp_path / "fo4.txt"
    path.write_text("| abr_inv_1 | 138.1 | 92.4 | 115.2 | 11.09 | 69.3 |\n")
    assert sweep.reference(path) == (pytest.approx(115.2e-12), pytest.approx(11.09e-15))


@pytest.mark.parametrize("text, message", [("| abr_inv_4 | 1 | 1 | 1 | 1 |\n", "has no row of abr_inv_1"),
                                           ("| abr_inv_1 | 1 | 1 | fast | 1 |\n", "not numbers"),
                                           (None, "cannot read the FO4 table")])
def test_garbled_reference_fails(tmp_path, text, message):
    path = tmp_path / "fo4.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.reference(path)


def test_table_rows_put_delay_under_d_and_energy_under_e():
    results = {(2.0, 1.0): {"delay": 300e-12, "energy": 30e-15, "ring_delay": 200e-12},
               (1.0, 1.0): {"delay": 400e-12, "energy": 20e-15, "ring_delay": 250e-12}}
    rows = sweep.table_rows(results, {(1.0, 1.0): 20.0, (2.0, 1.0): 45.0}, 100e-12, 10e-15)
    assert [row.k for row in rows] == [(1.0, 1.0), (2.0, 1.0)]
    assert (rows[0].d, rows[0].e, rows[0].ring_d) == (pytest.approx(4.0), pytest.approx(2.0), pytest.approx(2.5))
    assert (rows[1].delay, rows[1].energy, rows[1].area) == (pytest.approx(300.0), pytest.approx(30.0), 45.0)


@pytest.mark.parametrize("scale, agrees", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_points_must_agree_with_the_table(tmp_path, scale, agrees):
    row = points.Point(k=(1.0, 1.0), area=20.0, d=3.5, e=1.6, ring_d=2.2)
    path = tmp_path / "table.csv"
    points.write(path, ("k_c1", "k_c2"), [row], "test")
    moved = points.Point(k=(1.0, 1.0), area=20.0, d=3.5, e=1.6 * scale, ring_d=2.2)
    problems = sweep.compare([moved], path)
    assert (problems == []) == agrees


def test_point_missing_from_the_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    points.write(path, ("k_c1", "k_c2"), [points.Point(k=(1.0, 1.0), area=20.0, d=3.5, e=1.6, ring_d=2.2)], "test")
    found = sweep.compare([points.Point(k=(2.0, 1.0), area=45.0, d=3.0, e=2.0, ring_d=2.0)], path)
    assert found == [f"K = (2.0, 1.0) is not in {path}"]


def test_library_point_agrees_with_decks_of_its_own(tmp_path):
    """D of abr_fa_cmc_1 at tt against its worst transition alone from the settled state before it, and the ring
    delay against the carry bench, which drives and loads one stage with the same copies at A = 1 and B = 0
    (about a minute of ngspice on one thread)."""
    from abrisk import rings
    netlist = sweep.EXTRACTED / "abr_fa_cmc_1.spice"
    point = sweep.Point("abr_fa_cmc_1", netlist, tuple(sweep.spice.read_netlist(netlist, "abr_fa_cmc_1").ports))
    corner = sweep.spice.corner("tt_025C_1v80")
    found = sweep.simulate([point], corner, tmp_path / "pattern")["abr_fa_cmc_1"]
    worst = max(found["delays"], key=found["delays"].get)
    before, after = PAIRS[worst]
    alone = sweep.single(point, corner, before, after, tmp_path / "single")
    assert alone == pytest.approx(found["delay"], rel=0.03)
    assert found["ring_delay"] == pytest.approx(rings.carry_delay() / sweep.PS, rel=0.02)
