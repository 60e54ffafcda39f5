import importlib
import json
import os
import pathlib
import re
import shutil
import sys

import pytest

from abrisk import pattern, points, spice, sweep
from conftest import approx

WALK = pattern.eulerian()
PAIRS = pattern.transitions(WALK)
STARTS = sweep.schedule(WALK)
VDD = 1.8
PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT_N", "SUM_N")
POINT = sweep.Point("abr_fa_cmc_1", pathlib.Path("abr_fa_cmc_1.spice"), PORTS)
TT = spice.corner("tt_025C_1v80")
SS = spice.corner("ss_100C_1v60")


def settled_values(delay=lambda index: 200e-12, late=(), static=lambda index: 0.0, step=sweep.STEP):
    """Raw measures of one point whose carry follows the majority with the given delay after every changed input,
    and which draws 20 fJ in each window over the given static power."""
    rest = step - sweep.WINDOW
    values = {}
    for index, (before, after) in enumerate(PAIRS):
        values[f"energy_0_window_{index}"] = 20e-15 + static(index) * sweep.WINDOW
        values[f"energy_0_rest_{index}"] = static(index) * rest
        values[f"inenergy_0_window_{index}"] = 0.4e-15
        values[f"inenergy_0_rest_{index}"] = 0.0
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
    assert found["delay"] == approx(350e-12)
    assert found["ring_delay"] == approx(250e-12)
    assert found["energy"] == approx(20e-15)


def test_input_that_arrives_after_the_carry_is_not_its_cause():
    # transition with all three inputs changing; a late input would give a negative delay
    index = next(k for k in pattern.carry_toggling(PAIRS) if sum(a != b for a, b in zip(*PAIRS[k])) == 3)
    changed = [name for bit, name in enumerate(pattern.INPUTS) if PAIRS[index][0][bit] != PAIRS[index][1][bit]]
    found = sweep.figures(settled_values(late={(index, changed[0])}), 0, WALK, STARTS, VDD)
    assert found["delays"][index] == approx(200e-12)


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
    assert found["delays"][index] == approx(-4e-12)
    assert found["delay"] == approx(200e-12)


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


def fo4_text(corner, row="| abr_inv_1 | 138.1 | 92.4 | 115.2 | 11.09 | 69.3 |", extraction="rc"):
    return (f"Generated by `python -m abrisk.fo4` at corner {corner} (tt models, 1.80 V, 25 C) on the {extraction} "
            f"extraction.\n\n{row}\n")


@pytest.mark.parametrize("made, wanted", [("c", "rc"), ("rc", "c")])
def test_reference_of_another_extraction_is_refused(tmp_path, made, wanted):
    path = tmp_path / "fo4.txt"
    path.write_text(fo4_text("tt_025C_1v80", extraction=made))
    with pytest.raises(sweep.SweepError, match=f"made on the {made} extraction, so it is no reference for a sweep "
                                               f"on the {wanted} extraction"):
        sweep.reference(TT, path, extraction=wanted)


def test_reference_without_an_extraction_is_refused(tmp_path):
    path = tmp_path / "fo4.txt"
    path.write_text(fo4_text("tt_025C_1v80").replace(" on the rc extraction", ""))
    with pytest.raises(sweep.SweepError, match="names no extraction"):
        sweep.reference(TT, path)


def test_reference_digest_follows_the_extraction(tmp_path):
    path = tmp_path / "fo4.txt"
    path.write_text(fo4_text("tt_025C_1v80", extraction="c"))
    capacitive = sweep.reference(TT, path, extraction="c")
    path.write_text(fo4_text("tt_025C_1v80", extraction="rc"))
    resistive = sweep.reference(TT, path, extraction="rc")
    assert capacitive.digest != resistive.digest and "on the rc extraction" in resistive.label


@pytest.mark.parametrize("resistors, wanted", [(True, "c"), (False, "rc")])
def test_sweep_refuses_a_netlist_of_the_other_extraction(tmp_path, monkeypatch, resistors, wanted):
    monkeypatch.setattr(sweep, "EXTRACTION", wanted)
    monkeypatch.setattr(sweep, "reference", lambda corner: sweep.Reference(corner.name, 1e-10, 1e-14, tmp_path, wanted))

    def extract(names, folder, jobs):
        (folder / "extracted").mkdir(parents=True, exist_ok=True)
        for name in names:
            text = FAKE.format(name=name, width=0.42)
            if not resistors:
                text = text.replace("R0 COUT_N COUT_N_1 12.5\n", "")
            (folder / "extracted" / f"{name}.spice").write_text(text)

    monkeypatch.setattr(sweep, "extract", extract)
    monkeypatch.setattr(sweep, "simulate", lambda *args, **kwargs: pytest.fail("simulated a netlist of the other extraction"))
    with pytest.raises(sweep.SweepError, match="resistive extraction" if wanted == "rc" else "capacitance-only"):
        sweep.run([(1.0, 1.0)], jobs=1, folder=tmp_path)


def test_reference_is_the_fo4_row_of_abr_inv_1(tmp_path):
    found = sweep.reference(TT)
    assert 50e-12 < found.delay < 500e-12 and 1e-15 < found.energy < 100e-15
    path = tmp_path / "fo4.txt"
    path.write_text(fo4_text("tt_025C_1v80"))
    found = sweep.reference(TT, path)
    assert (found.delay, found.energy) == (approx(115.2e-12), approx(11.09e-15))


def test_ss_sweep_takes_the_ss_reference():
    tt, ss = sweep.reference(TT), sweep.reference(SS)
    assert ss.path.name == "fo4_ss.txt" and ss.corner == "ss_100C_1v60"
    # the slow corner's inverter is slower and, at 1.6 V, switches less energy
    assert ss.delay > 1.2 * tt.delay and ss.energy < tt.energy
    assert ss.digest != tt.digest


@pytest.mark.parametrize("made", ["tt_025C_1v80", "ss_100C_1v60"])
def test_reference_of_another_corner_is_refused(tmp_path, made):
    sweeping = SS if made == "tt_025C_1v80" else TT
    path = tmp_path / "fo4.txt"
    path.write_text(fo4_text(made))
    with pytest.raises(sweep.SweepError, match=f"was made at {made}, so it is no reference for a sweep at "
                                               f"{sweeping.name}"):
        sweep.reference(sweeping, path)


def test_corner_without_its_reference_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    with pytest.raises(sweep.SweepError, match="no FO4 reference of abr_inv_1 at ss_100C_1v60"):
        sweep.reference(SS)


@pytest.mark.parametrize("text, message", [(fo4_text("tt_025C_1v80", "| abr_inv_4 | 1 | 1 | 1 | 1 |"), "has no row of abr_inv_1"),
                                           (fo4_text("tt_025C_1v80", "| abr_inv_1 | 1 | 1 | fast | 1 |"), "not numbers"),
                                           (fo4_text("tt_025C_1v80", "| abr_inv_1 | 1 | 1 | 0 | 1 |"), "must be positive"),
                                           ("| abr_inv_1 | 138.1 | 92.4 | 115.2 | 11.09 |\n", "names no corner"),
                                           (None, "cannot read")])
def test_garbled_reference_fails(tmp_path, text, message):
    path = tmp_path / "fo4.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.reference(TT, path)


SMALLEST = repr(sys.float_info.min)


@pytest.mark.parametrize("column", [3, 4], ids=["D_ref", "E_ref"])
@pytest.mark.parametrize("figure, passes", [(SMALLEST, True), ("0", False), ("-0.0", False), ("nan", False),
                                            ("inf", False), ("-inf", False), ("5e-324", False)])
def test_reference_figures_must_be_positive_and_finite(tmp_path, column, figure, passes):
    # 5e-324 is positive in the table but zero once in seconds or joules
    cells = ["abr_inv_1", "138.1", "92.4", "115.2", "11.09", "69.3"]
    cells[column] = figure
    path = tmp_path / "fo4.txt"
    path.write_text(fo4_text("tt_025C_1v80", "| " + " | ".join(cells) + " |"))
    if passes:
        found = sweep.reference(TT, path)
        assert (found.delay if column == 3 else found.energy) > 0
    else:
        with pytest.raises(sweep.SweepError, match="must be positive finite numbers"):
            sweep.reference(TT, path)


def test_binary_reference_fails(tmp_path):
    path = tmp_path / "fo4.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(sweep.SweepError, match=r"fo4\.txt is not a text table"):
        sweep.reference(TT, path)


def test_table_rows_put_delay_under_d_and_energy_under_e():
    results = {(2.0, 1.0): {"delay": 300e-12, "energy": 30e-15, "ring_delay": 200e-12, "static": 3e-9},
               (1.0, 1.0): {"delay": 400e-12, "energy": 20e-15, "ring_delay": 250e-12, "static": 1e-9}}
    rows = sweep.table_rows(results, {(1.0, 1.0): 20.0, (2.0, 1.0): 45.0}, 100e-12, 10e-15)
    assert [row.k for row in rows] == [(1.0, 1.0), (2.0, 1.0)]
    assert (rows[0].d, rows[0].e, rows[0].ring_d) == (approx(4.0), approx(2.0), approx(2.5))
    assert (rows[1].delay, rows[1].energy, rows[1].area) == (approx(300.0), approx(30.0), 45.0)
    assert (rows[0].static_power, rows[1].static_power) == (approx(1.0), approx(3.0))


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
    """D of abr_fa_cmc_1 at tt against its worst transition alone from the settled state before it, the static
    power of that transition's new state against the same deck, which integrates the saved power in place of the
    integrator, and the ring delay against the carry bench, which drives and loads one stage with the same copies
    at A = 1 and B = 0."""
    from abrisk import rings
    netlist = sweep.EXTRACTED / "abr_fa_cmc_1.spice"
    point = sweep.Point("abr_fa_cmc_1", netlist, tuple(sweep.spice.read_netlist(netlist, "abr_fa_cmc_1").ports))
    measures = sweep.simulate([point], TT, tmp_path / "pattern")["abr_fa_cmc_1"]
    found = sweep.evaluate(measures, "abr_fa_cmc_1", TT)
    worst = max(found["delays"], key=found["delays"].get)
    before, after = PAIRS[worst]
    alone = sweep.single(point, TT, before, after, tmp_path / "single")
    assert alone["delay"] == approx(found["delay"], rel=0.03)
    assert 0.7 <= found["statics"][worst] / alone["static"] <= 1.4
    assert found["ring_delay"] == approx(rings.carry_delay() / sweep.PS, rel=0.02)


def test_static_power_over_the_window_is_taken_out_of_the_energy():
    # unequal static power in every state
    found = sweep.figures(settled_values(static=lambda index: (index % 8 + 1) * 1e-7), 0, WALK, STARTS, VDD)
    assert found["energy"] == approx(20e-15)
    assert found["static"] == approx(sum((index % 8 + 1) * 1e-7 for index in range(56)) / 56)
    assert found["input_energy"] == approx(0.4e-15)


def test_static_power_is_the_mean_over_the_rest_of_the_step():
    values = settled_values()
    values["energy_0_rest_5"] = 3e-9 * (sweep.STEP - sweep.WINDOW)
    found = sweep.figures(values, 0, WALK, STARTS, VDD)
    assert found["statics"][5] == approx(3e-9)
    assert found["energy"] == approx(20e-15 - 3e-9 * sweep.WINDOW / 56)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_static_power_past_the_window_energy_fails(share, passes):
    # a static power that would take out more than the windows' energy
    values = settled_values()
    total = sum(values[f"energy_0_window_{index}"] for index in range(56))
    values["energy_0_rest_0"] = share * total / sweep.WINDOW * (sweep.STEP - sweep.WINDOW)
    if passes:
        assert sweep.figures(values, 0, WALK, STARTS, VDD)["energy"] > 0
    else:
        with pytest.raises(sweep.SweepError, match="energy per transition is"):
            sweep.figures(values, 0, WALK, STARTS, VDD)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_negative_static_power_past_the_noise_fails_naming_the_state(share, passes):
    values = settled_values()
    values["energy_0_rest_6"] = -share * sweep.STATIC_NOISE * (sweep.STEP - sweep.WINDOW)
    if passes:
        sweep.figures(values, 0, WALK, STARTS, VDD)
    else:
        with pytest.raises(sweep.SweepError, match=re.escape(f"static power of state {PAIRS[6][1]}, after transition 6")):
            sweep.figures(values, 0, WALK, STARTS, VDD)


def test_energy_window_and_rest_follow_the_step():
    step = 2 * sweep.STEP
    starts = sweep.schedule(WALK, step)
    lines = sweep.measures(0, WALK, starts, VDD, step)
    at = {line.split()[2]: line.split("at=")[1] for line in lines if " find v(energy_0) " in line}
    assert at["energy_0_at_6"] == f"{starts[3]:.6g}" and at["energy_0_at_7"] == f"{starts[3] + sweep.WINDOW:.6g}"
    assert (f"meas tran energy_0_rest_3 integ v(power_0) from={starts[3] + sweep.WINDOW:.6g} "
            f"to={starts[3] + step:.6g}") in lines


@pytest.mark.parametrize("step", [sweep.WINDOW, sweep.WINDOW - 1e-12])
def test_step_without_a_rest_after_the_window_is_refused(step):
    with pytest.raises(sweep.SweepError, match="leaves no rest"):
        sweep.measures(0, WALK, sweep.schedule(WALK, step), VDD, step)


FAKE = """\
.subckt {name} A B CIN VGND VNB VPB VPWR COUT_N SUM_N
X0 COUT_N A VGND VNB sky130_fd_pr__nfet_01v8 w={width} l=0.15
R0 COUT_N COUT_N_1 12.5
.ends {name}
"""


def fake_point(tmp_path, width=0.42):
    path = tmp_path / "abr_fa_cmc_1.spice"
    path.write_text(FAKE.format(name="abr_fa_cmc_1", width=width))
    return sweep.Point("abr_fa_cmc_1", path, PORTS)


def test_digest_follows_netlist_deck_and_reference(tmp_path):
    point = fake_point(tmp_path)
    ref = sweep.reference(TT)
    first = sweep.digest(point, TT, ref)
    assert sweep.digest(point, TT, ref) == first
    assert sweep.digest(point, TT, ref, step=2 * sweep.STEP) != first
    other = sweep.Reference(ref.corner, ref.delay * 1.001, ref.energy, ref.path)
    assert sweep.digest(point, TT, other) != first
    point.netlist.write_text(FAKE.format(name="abr_fa_cmc_1", width=0.43))
    assert sweep.digest(point, TT, ref) != first


def test_digest_does_not_follow_the_folder(tmp_path):
    (tmp_path / "a").mkdir(), (tmp_path / "b").mkdir()
    ref = sweep.reference(TT)
    assert sweep.digest(fake_point(tmp_path / "a"), TT, ref) == sweep.digest(fake_point(tmp_path / "b"), TT, ref)


def record_text(digest="wanted", **changes):
    measures = settled_values()
    measures.update(changes)
    return json.dumps({"digest": digest, "measures": {key: value for key, value in measures.items() if value is not None}})


@pytest.mark.parametrize("text", [None, "{", "[1, 2]", record_text("other"), json.dumps({"digest": "wanted"}),
                                  record_text(energy_0_rest_4=None), record_text(end_0_3="fast"),
                                  record_text(end_0_2=float("nan"))])
def test_missing_garbled_or_other_record_is_not_cached(tmp_path, text):
    record = tmp_path / "point.json"
    if text is not None:
        record.write_text(text)
    assert sweep.cached(record, "wanted") is None


def test_record_of_the_same_digest_is_cached(tmp_path):
    record = tmp_path / "point.json"
    record.write_text(record_text())
    assert sweep.cached(record, "wanted")["measures"]["energy_0_window_0"] == approx(20e-15)


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """run() with the extraction and the decks replaced: each extraction writes the netlist of the current width,
    and each simulated cell is listed."""
    state = {"width": 0.42, "simulated": []}

    def extract(names, folder, jobs):
        (folder / "extracted").mkdir(parents=True, exist_ok=True)
        for name in names:
            (folder / "extracted" / f"{name}.spice").write_text(FAKE.format(name=name, width=state["width"]))

    def simulate(batch, corner, folder, usage=None, step=sweep.STEP):
        usage.update(seconds=1.0, memory=1e6)
        state["simulated"] += [point.cell for point in batch]
        return {point.cell: settled_values(step=step) for point in batch}

    monkeypatch.setattr(sweep, "extract", extract)
    monkeypatch.setattr(sweep, "simulate", simulate)
    return state


def test_cached_point_is_simulated_again_after_its_netlist_changes(tmp_path, fake_runs):
    chosen = [(1.0, 1.0)]
    sweep.run(chosen, jobs=1, folder=tmp_path)
    sweep.run(chosen, jobs=1, folder=tmp_path)
    assert fake_runs["simulated"] == ["abr_fa_cmc_1"]
    fake_runs["width"] = 0.43
    rows, ref = sweep.run(chosen, jobs=1, folder=tmp_path)
    assert fake_runs["simulated"] == ["abr_fa_cmc_1", "abr_fa_cmc_1"]
    assert rows[0].delay == approx(200.0) and ref.corner == "tt_025C_1v80"
    # the extracted netlists stay in the sweep's folder
    assert (tmp_path / "extracted" / "abr_fa_cmc_1.spice").is_file()


def test_cached_point_is_simulated_again_at_another_step(tmp_path, fake_runs):
    sweep.run([(1.0, 1.0)], jobs=1, folder=tmp_path)
    sweep.run([(1.0, 1.0)], jobs=1, folder=tmp_path, step=2 * sweep.STEP)
    assert fake_runs["simulated"] == ["abr_fa_cmc_1", "abr_fa_cmc_1"]


def committed(tmp_path, label, k=(1.0, 1.0)):
    path = tmp_path / "table.csv"
    points.write(path, sweep.K_NAMES, [points.Point(k=k, area=20.0, d=3.5, e=1.6, ring_d=2.2)], f"test; {label}")
    return path


def test_table_of_the_same_reference_is_comparable(tmp_path):
    ref = sweep.reference(TT)
    assert sweep.comparable(committed(tmp_path, ref.label), [(1.0, 1.0)], ref).points[0].d == 3.5


@pytest.mark.parametrize("case, message", [("no digest", "carries no reference digest"),
                                           ("other reference", "normalised to another reference"),
                                           ("other point", r"K = \(4.0, 4.0\) is not in"),
                                           ("missing", "cannot read the points table")])
def test_table_that_cannot_be_compared_is_refused(tmp_path, case, message):
    ref = sweep.reference(TT)
    label = {"no digest": "no reference here", "other reference": sweep.reference(SS).label}.get(case, ref.label)
    path = committed(tmp_path, label)
    chosen = [(4.0, 4.0)] if case == "other point" else [(1.0, 1.0)]
    if case == "missing":
        path.unlink()
    with pytest.raises((sweep.SweepError, points.PointsError), match=message):
        sweep.comparable(path, chosen, ref)


def test_table_of_other_k_columns_is_refused(tmp_path):
    ref = sweep.reference(TT)
    path = tmp_path / "table.csv"
    points.write(path, ("k_x", "k_c"), [points.Point(k=(1.0, 1.0), area=20.0, d=3.5, e=1.6, ring_d=2.2)],
                 f"test; {ref.label}")
    with pytest.raises(sweep.SweepError, match="has the K columns k_x, k_c"):
        sweep.comparable(path, [(1.0, 1.0)], ref)


@pytest.fixture
def no_run(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the sweep ran before its arguments were checked")
    monkeypatch.setattr(sweep, "run", refuse)


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_jobs_below_one_are_refused_in_one_line(no_run, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--points", "1,1", "--jobs", jobs])
    assert str(stop.value) == f"sweep: --jobs must be 1 or more, not {jobs}"


def test_out_in_a_missing_folder_is_refused_before_the_sweep(tmp_path, no_run):
    with pytest.raises(SystemExit, match="does not exist"):
        sweep.main(["--points", "1,1", "--out", str(tmp_path / "nowhere" / "table.csv")])


def test_out_that_is_a_folder_is_refused(tmp_path, no_run):
    with pytest.raises(SystemExit, match="is a folder"):
        sweep.main(["--points", "1,1", "--out", str(tmp_path)])


def test_compare_with_a_garbled_table_is_refused_before_the_sweep(tmp_path, no_run):
    path = tmp_path / "table.csv"
    path.write_text("# garbled table without area, e and ring_d\nk_c1 [1],d [1]\n1,2\n")
    with pytest.raises(SystemExit, match="column"):
        sweep.main(["--points", "1,1", "--compare", str(path)])


def test_reference_of_nan_is_refused_before_the_sweep(tmp_path, monkeypatch, no_run):
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    row = "| abr_inv_1 | 138.1 | 92.4 | nan | 11.09 | 69.3 |"
    (tmp_path / "fo4_tt.txt").write_text(fo4_text("tt_025C_1v80", row))
    with pytest.raises(SystemExit, match=r"^sweep: .*fo4_tt\.txt: the FO4 figures of abr_inv_1 must be positive"):
        sweep.main(["--points", "1,1"])


@pytest.mark.parametrize("spelling", ["same", "dotted", "linked"])
def test_out_that_is_the_compared_table_is_refused(tmp_path, no_run, spelling):
    ref = sweep.reference(TT)
    path = committed(tmp_path, ref.label)
    before = path.read_text()
    out = {"same": str(path), "dotted": str(tmp_path / "." / "sub" / ".." / "table.csv"),
           "linked": str(tmp_path / "link.csv")}[spelling]
    (tmp_path / "sub").mkdir()
    (tmp_path / "link.csv").symlink_to(path)
    with pytest.raises(SystemExit, match="is the table given to --compare"):
        sweep.main(["--points", "1,1", "--out", out, "--compare", str(path)])
    assert path.read_text() == before


def test_out_beside_the_compared_table_is_accepted(tmp_path):
    sweep.distinct(str(tmp_path / "new.csv"), str(committed(tmp_path, "test")))


@pytest.mark.parametrize("option", ["--out", "--compare", "--folder"])
def test_empty_path_is_refused_before_the_sweep(no_run, option):
    with pytest.raises(SystemExit, match=f"^sweep: {option} is empty"):
        sweep.main(["--points", "1,1", option, ""])


@pytest.mark.skipif(not os.path.isdir("/proc"), reason="needs /proc")
def test_out_that_cannot_be_created_is_refused_before_the_sweep(no_run):
    with pytest.raises(SystemExit, match=r"^sweep: --out /proc/sweep\.csv cannot be written"):
        sweep.main(["--points", "1,1", "--out", "/proc/sweep.csv"])
    assert not os.path.exists("/proc/sweep.csv")


def test_check_of_out_keeps_a_table_and_leaves_no_new_file(tmp_path):
    kept = tmp_path / "kept.csv"
    kept.write_text("old table\n")
    assert sweep.writable(kept) == kept and kept.read_text() == "old table\n"
    sweep.writable(tmp_path / "new.csv")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept.csv"]


@pytest.mark.parametrize("case, message", [("file", "is a file, not a folder"),
                                           ("under a file", "lies under the file")])
def test_folder_that_is_a_file_is_refused_before_the_sweep(tmp_path, no_run, case, message):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    folder = taken if case == "file" else taken / "cmc"
    with pytest.raises(SystemExit, match=message):
        sweep.main(["--points", "1,1", "--folder", str(folder)])
    assert taken.read_text() == "kept\n"


def test_folder_that_does_not_exist_yet_is_accepted(tmp_path):
    assert sweep.usable_folder(str(tmp_path / "new" / "cmc")) == tmp_path / "new" / "cmc"
    assert not (tmp_path / "new").exists()


def test_compare_with_a_binary_table_is_refused_before_the_sweep(tmp_path, no_run):
    path = tmp_path / "table.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(SystemExit, match=r"^sweep: .*table\.csv is not a text table"):
        sweep.main(["--points", "1,1", "--compare", str(path)])


def test_committed_table_carries_the_tt_reference():
    table = points.read(sweep.TABLE)
    assert sweep.table_reference(table) == sweep.reference(TT).digest
    assert all(point.static_power > 0 for point in table.points)


def test_doubling_the_step_moves_e_by_less_than_a_percent(tmp_path):
    """E of the CMC points (1, 1) and (10, 10) at the sweep's step and at twice that step, with each state's static
    power over the window taken out (four decks)."""
    chosen = [(1.0, 1.0), (10.0, 10.0)]
    short, _ = sweep.run(chosen, folder=tmp_path, step=sweep.STEP)
    long, _ = sweep.run(chosen, folder=tmp_path, step=2 * sweep.STEP)
    for before, after in zip(short, long):
        assert after.energy == approx(before.energy, rel=0.01)


def test_cached_measures_take_the_figures_code_of_the_run(tmp_path, fake_runs):
    folder = tmp_path / "sweep"
    first, _ = sweep.run([(1.0, 1.0)], jobs=1, folder=folder)

    # a copy of the package whose energy counts every window twice
    root = tmp_path / "copy"
    shutil.copytree(sweep.ROOT / "abrisk", root / "abrisk_edited", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("signoff/abr.limits.toml", "runs/fo4_tt.txt"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(sweep.ROOT / name, root / name)
    source = root / "abrisk_edited" / "sweep.py"
    text = source.read_text()
    edited = text.replace('energy = sum(values[f"energy_{tag}_window_{index}"]',
                          'energy = 2 * sum(values[f"energy_{tag}_window_{index}"]')
    assert edited != text
    source.write_text(edited)
    sys.path.insert(0, str(root))
    try:
        copy = importlib.import_module("abrisk_edited.sweep")
    finally:
        sys.path.remove(str(root))

    def refuse(*args, **kwargs):
        raise AssertionError("a cached point was simulated again")

    copy.extract, copy.simulate = sweep.extract, refuse
    again, _ = copy.run([(1.0, 1.0)], jobs=1, folder=folder)
    assert fake_runs["simulated"] == ["abr_fa_cmc_1"]
    assert again[0].energy == approx(2 * first[0].energy)
    assert again[0].delay == approx(first[0].delay)


def test_repeated_points_are_counted_once(tmp_path, fake_runs, capsys):
    rows, _ = sweep.run([(1.0, 1.0), (1.0, 1.0)], jobs=1, folder=tmp_path)
    assert len(rows) == 1 and fake_runs["simulated"] == ["abr_fa_cmc_1"]
    assert "sweep: 1 points extracted" in capsys.readouterr().out


def test_stopped_sweep_keeps_a_usable_cache(tmp_path, fake_runs, monkeypatch):
    simulate = sweep.simulate

    def interrupted(batch, *args, **kwargs):
        if fake_runs["simulated"]:
            raise KeyboardInterrupt
        return simulate(batch, *args, **kwargs)

    monkeypatch.setattr(sweep, "simulate", interrupted)
    chosen = [(1.0, 1.0), (1.5, 1.0), (2.0, 1.0)]
    with pytest.raises(KeyboardInterrupt):
        sweep.run(chosen, jobs=1, folder=tmp_path)
    assert len(fake_runs["simulated"]) == 1
    assert not list((tmp_path / "points").rglob(".*.partial"))

    monkeypatch.setattr(sweep, "simulate", simulate)
    rows, _ = sweep.run(chosen, jobs=1, folder=tmp_path)
    assert len(rows) == 3 and len(fake_runs["simulated"]) == 3


def test_negative_static_power_stops_the_sweep_before_the_table(tmp_path, fake_runs, monkeypatch):
    simulate = sweep.simulate

    def negative(batch, corner, folder, usage=None, step=sweep.STEP):
        found = simulate(batch, corner, folder, usage, step)
        for measures in found.values():
            measures["energy_0_rest_9"] = -2 * sweep.STATIC_NOISE * (step - sweep.WINDOW)
        return found

    monkeypatch.setattr(sweep, "simulate", negative)
    with pytest.raises(sweep.SweepError, match=r"1 of 1 points have no figures: abr_fa_cmc_1 at tt_025C_1v80: .*"
                                               r"static power of state .*, after transition 9"):
        sweep.run([(1.0, 1.0)], jobs=1, folder=tmp_path)


@pytest.mark.parametrize("area, agrees", [(20.009, True), (19.991, True), (20.011, False), (19.989, False)])
def test_area_must_agree_with_the_table(tmp_path, area, agrees):
    path = tmp_path / "table.csv"
    points.write(path, ("k_c1", "k_c2"), [points.Point(k=(1.0, 1.0), area=20.0, d=3.5, e=1.6, ring_d=2.2)], "test")
    problems = sweep.compare([points.Point(k=(1.0, 1.0), area=area, d=3.5, e=1.6, ring_d=2.2)], path)
    assert (problems == []) == agrees
    if not agrees:
        assert problems == [f"K = (1.0, 1.0): the area is {area:.2f} um2, the table has 20.00 um2"]


def test_leakage_floor_agrees_with_the_liberty(tmp_path):
    """The operating point of each state of abr_fa_cmc_1 in the test circuit against the leakage of its tt Liberty,
    which the characteriser takes from the same netlist with ideal sources on the pins."""
    from abrisk import liberty
    netlist = sweep.EXTRACTED / "abr_fa_cmc_1.spice"
    point = sweep.Point("abr_fa_cmc_1", netlist, tuple(sweep.spice.read_netlist(netlist, "abr_fa_cmc_1").ports))
    found = sweep.leakage(point, TT, tmp_path)
    table = liberty.read(sweep.ROOT / "lib" / "abr__tt_025C_1v80.lib")["abr_fa_cmc_1"]["leakage"]
    assert len(found) == len(table) == 8
    for state, power in found.items():
        when = "&".join(("" if bit else "!") + name for bit, name in zip(state, pattern.INPUTS))
        assert power == approx(table[when] * 1e-9, rel=0.02), when


def test_ctrl_c_prints_one_line_and_exits_130(tmp_path, monkeypatch, capsys):
    def stopped(*args, **kwargs):
        raise KeyboardInterrupt
    monkeypatch.setattr(sweep, "run", stopped)
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--points", "1,1", "--folder", str(tmp_path)])
    assert stop.value.code == 130
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("sweep: stopped")
