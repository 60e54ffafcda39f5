import csv
import json
import re
import subprocess
import sys

import pytest

from abrisk import rings
from abrisk.rings import Figures
from conftest import approx, ROOT

TT, SS = rings.CORNERS
UNITS = {figure: unit for figure, (_, unit) in rings.ROWS.items()}

# every figure differs, so a swapped ring, corner or figure changes the table
GOOD = {
    "ring_cmc31": {TT: Figures(600.0, 25.0, 3.0, "rc"), SS: Figures(360.0, 40.0, 2.4, "rc")},
    "ring_kitfa31": {TT: Figures(480.0, 32.0, 4.0, "rc"), SS: Figures(320.0, 50.0, 3.0, "rc")},
    "ring_kitinv31": {TT: Figures(2100.0, 7.5, 0.9, "rc"), SS: Figures(1300.0, 11.5, 0.7, "rc")},
}
# resistors of each ring's netlist in the pex item
RESISTIVE = {"ring_cmc31": 4211, "ring_kitfa31": 5093, "ring_kitinv31": 1187}
MADE_ON = 'abc1234 "Rings on the resistive extraction"'


def value_lines(table=GOOD):
    lines = []
    for ring, corners in table.items():
        for figure in rings.ROWS:
            for corner, figures in corners.items():
                lines.append([rings.row_name(ring, figure), corner, repr(getattr(figures, figure)), UNITS[figure], "layout"])
    return lines


def report(lines, resistors=RESISTIVE):
    """A report as signoff 1.6c writes it, with the frequency rows as stretch rows."""
    figures, notes = {}, []
    for row in dict.fromkeys(line[0] for line in lines):
        numbers = [float(line[2]) for line in lines if line[0] == row]
        figures[f"spec.{row}"] = numbers[0]
        notes.append(f"stretch row {row}, measured: {numbers[0]:.7g} (no limit) at {TT}; "
                     f"{len(numbers)} values from {min(numbers):.5g} to {max(numbers):.5g}")
    items = [{"name": f"{ring}_swing", "status": "pass", "text": f"97.5 % of VDD (at least 90) at {SS}"}
             for ring in rings.RINGS]
    spec = {"status": "pass", "seconds": 41.2, "items": items,
            "figures": {name: {"value": value, "recorded": False, "scale": None} for name, value in figures.items()},
            "notes": notes}
    pex = {"status": "pass", "seconds": 95.0, "notes": [],
           "items": [{"name": ring, "status": "pass",
                      "text": f"622.5 fF and {count} resistors of wiring in build/signoff/abr/netlists/{ring}.spice"}
                     for ring, count in resistors.items()]}
    return {"version": "1.6c", "name": "abr", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
            "figures": figures, "checks": {"pex": pex, "spec": spec}, "inputs": {}}


def write(tmp_path, lines=None, document=None):
    lines = value_lines() if lines is None else lines
    folder = tmp_path / "abr"
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([rings.HEADER, *lines])
    document = report(lines) if document is None else document
    path = folder / "report.json"
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


def test_good_report_gives_every_ring_and_corner(tmp_path):
    assert rings.read_report(write(tmp_path)) == GOOD


def test_line_order_does_not_matter(tmp_path):
    assert rings.read_report(write(tmp_path, value_lines()[::-1])) == GOOD


def test_other_rows_and_corners_are_not_picked(tmp_path):
    decoys = [
        ["ring_cmc31_swing", TT, "97.5", "% of VDD", "layout"],
        ["ring_cmc31_spread", TT, "1.5", "%", "layout"],
        ["ring_kitfa31_freq", "ff_n40C_1v95", "750.0", "MHz", "layout"],
        ["ring_kitfa31_freq", f"{TT} vdd=1.7", "455.0", "MHz", "layout"],
        ["ring_cmc31_freq_extra", TT, "1.0", "MHz", "layout"],
    ]
    assert rings.read_report(write(tmp_path, decoys + value_lines())) == GOOD


def test_ratios_are_mirror_over_kit_fa(tmp_path):
    ratio = rings.ratios(rings.read_report(write(tmp_path)))

    # 600 MHz / 480 MHz, 25 ps / 32 ps and 3.0 fJ / 4.0 fJ at tt
    assert ratio[TT].freq_mhz == approx(1.25)
    assert ratio[TT].stage_ps == approx(0.78125)
    assert ratio[TT].energy_fj == approx(0.75)
    assert ratio[TT].extraction == "rc"

    assert ratio[SS] == Figures(pytest.approx(360 / 320), pytest.approx(40 / 50), pytest.approx(2.4 / 3.0), "rc")


@pytest.mark.parametrize("count, extraction", [(0, "c"), (1, "rc"), (5093, "rc")])
def test_figures_carry_the_extraction_of_their_ring(tmp_path, count, extraction):
    counts = dict(RESISTIVE, ring_kitfa31=count)
    table = rings.read_report(write(tmp_path, document=report(value_lines(), counts)))
    assert {table["ring_kitfa31"][corner].extraction for corner in (TT, SS)} == {extraction}
    assert {table["ring_cmc31"][corner].extraction for corner in (TT, SS)} == {"rc"}


def test_report_without_pex_section(tmp_path):
    document = report(value_lines())
    document["checks"].pop("pex")
    path = write(tmp_path, document=document)
    with pytest.raises(rings.MissingSection, match=f"{re.escape(str(path))} has no checks.pex section"):
        rings.read_report(path)


def test_pex_without_the_ring(tmp_path):
    counts = {ring: count for ring, count in RESISTIVE.items() if ring != "ring_kitinv31"}
    path = write(tmp_path, document=report(value_lines(), counts))
    with pytest.raises(rings.MissingRing, match="the pex check has no item of ring_kitinv31"):
        rings.read_report(path)


def test_pex_item_without_a_resistor_count(tmp_path):
    document = report(value_lines())
    document["checks"]["pex"]["items"][0]["text"] = "schematic of ring_cmc31: there is no file"
    path = write(tmp_path, document=document)
    with pytest.raises(rings.UnreadableReport, match="pex item of ring_cmc31 gives no resistor count"):
        rings.read_report(path)


@pytest.mark.parametrize("mirror, kit", [("c", "rc"), ("rc", "c")])
def test_ratio_refuses_a_mixed_pair(tmp_path, mirror, kit):
    counts = dict(RESISTIVE, ring_cmc31=4211 if mirror == "rc" else 0, ring_kitfa31=5093 if kit == "rc" else 0)
    table = rings.read_report(write(tmp_path, document=report(value_lines(), counts)))
    with pytest.raises(rings.MixedExtractions, match=f"ring_cmc31 over ring_kitfa31 at {TT}: {mirror} beside {kit}"):
        rings.ratios(table)


def test_markdown_rows(tmp_path):
    command = "python -m abrisk.rings build/signoff/structures/report.json --out runs/structures.md"
    out = tmp_path / "structures.md"
    rings.write_table(rings.read_report(write(tmp_path)), out, command, MADE_ON)
    lines = out.read_text().splitlines()

    assert lines[0].startswith(f"Generated by `{command}` on commit {MADE_ON}, from ")
    rows = [line for line in lines if line.startswith("| ring_")]
    assert rows == [
        f"| ring_cmc31 | rc | {TT} | 600.0 | 25.00 | 3.00 |",
        f"| ring_cmc31 | rc | {SS} | 360.0 | 40.00 | 2.40 |",
        f"| ring_kitfa31 | rc | {TT} | 480.0 | 32.00 | 4.00 |",
        f"| ring_kitfa31 | rc | {SS} | 320.0 | 50.00 | 3.00 |",
        f"| ring_kitinv31 | rc | {TT} | 2100.0 | 7.50 | 0.90 |",
        f"| ring_kitinv31 | rc | {SS} | 1300.0 | 11.50 | 0.70 |",
    ]
    assert "abr_fa_cmc_1 against the kit fa_1, as ring_cmc31 over ring_kitfa31, both on the rc extraction:" in lines
    assert f"| {TT} | 1.250 | 0.781 | 0.750 |" in lines
    assert f"| {SS} | 1.125 | 0.800 | 0.800 |" in lines


def test_markdown_names_the_carry_table_and_its_extraction(tmp_path):
    carry = rings.read_carry(carry_table(tmp_path))
    text = rings.markdown(GOOD, "command", MADE_ON, carry)
    assert text.splitlines()[-1] == (f"The stage delay of ring_cmc31 at {TT} is 1.250 times the mean carry delay of "
                                     f"abr_fa_cmc_1 in the carry bench (20.0 ps on the rc extraction, {carry.path}), "
                                     "within 1 to 1.5.")


def test_missing_report(tmp_path):
    path = tmp_path / "abr" / "report.json"
    with pytest.raises(rings.MissingReport, match=f"no report at {re.escape(str(path))}"):
        rings.read_report(path)


def test_report_that_is_not_json(tmp_path):
    path = write(tmp_path, document='{"version": "1.6c", "checks": ')
    with pytest.raises(rings.UnreadableReport, match=f"{re.escape(str(path))} is not JSON"):
        rings.read_report(path)


@pytest.mark.parametrize("change", [
    lambda document: document["checks"].pop("spec"),
    lambda document: document.pop("checks"),
    lambda document: document["checks"].update(spec=[]),
])
def test_report_without_spec_section(tmp_path, change):
    document = report(value_lines())
    change(document)
    path = write(tmp_path, document=document)
    with pytest.raises(rings.MissingSection, match=f"{re.escape(str(path))} has no checks.spec section"):
        rings.read_report(path)


def test_report_whose_run_left_spec_out(tmp_path):
    document = report(value_lines())
    document["checks"].pop("spec")
    document["not_run"] = ["spec", "faults"]
    path = write(tmp_path, document=document)
    with pytest.raises(rings.MissingSection, match="left the spec check out"):
        rings.read_report(path)


def test_values_table_missing(tmp_path):
    path = write(tmp_path)
    (path.parent / rings.VALUES).unlink()
    with pytest.raises(rings.MissingSection, match=f"there is no {re.escape(str(path.parent / rings.VALUES))}"):
        rings.read_report(path)


def test_values_table_with_another_header(tmp_path):
    path = write(tmp_path)
    (path.parent / rings.VALUES).write_text("row,value\nring_cmc31_freq,600\n")
    with pytest.raises(rings.UnreadableReport, match="does not begin with the header"):
        rings.read_report(path)


def test_missing_ring(tmp_path):
    path = write(tmp_path, [line for line in value_lines() if not line[0].startswith("ring_kitinv31_")])
    with pytest.raises(rings.MissingRing, match=f"{re.escape(str(path))}: .* holds no row of ring_kitinv31"):
        rings.read_report(path)


def test_missing_ring_carries_the_reason_signoff_gave(tmp_path):
    lines = [line for line in value_lines() if not line[0].startswith("ring_kitfa31_")]
    document = report(lines)
    document["checks"]["spec"]["notes"].append(
        f"stretch row ring_kitfa31_freq, not measured: 2 of 2 runs gave no value: at {TT}, ngspice: timestep too small")
    path = write(tmp_path, lines, document)
    with pytest.raises(rings.MissingRing, match="ring_kitfa31.*timestep too small"):
        rings.read_report(path)


def test_missing_corner(tmp_path):
    lines = [line for line in value_lines() if line[:2] != ["ring_kitfa31_freq", SS]]
    path = write(tmp_path, lines)
    with pytest.raises(rings.MissingCorner, match=f"values.csv: ring_kitfa31_freq .* has no value at {SS} .it has {TT}"):
        rings.read_report(path)


def test_missing_figure(tmp_path):
    path = write(tmp_path, [line for line in value_lines() if line[0] != "ring_cmc31_energy"])
    with pytest.raises(rings.MissingFigure, match=f"{re.escape(str(path))}: .* no row ring_cmc31_energy, so ring_cmc31.energy_fj is missing"):
        rings.read_report(path)


@pytest.mark.parametrize("text, words", [
    ("nan", "not a finite number"),
    ("inf", "not a finite number"),
    ("-inf", "not a finite number"),
    ("", "'', not a number"),
    ("fast", "'fast', not a number"),
    ("0", "must be positive"),
    ("-25.0", "must be positive"),
])
def test_figure_that_is_not_a_finite_positive_number(tmp_path, text, words):
    lines = value_lines()
    line = next(line for line in lines if line[:2] == ["ring_cmc31_stage", SS])
    line[2] = text
    path = write(tmp_path, lines, report(value_lines()))
    with pytest.raises(rings.BadFigure, match=f"values.csv:[0-9]+: ring_cmc31_stage at {SS} is .*{words}"):
        rings.read_report(path)


def test_figure_printed_twice(tmp_path):
    path = write(tmp_path, value_lines() + [["ring_kitinv31_freq", TT, "2000.0", "MHz", "layout"]])
    with pytest.raises(rings.BadFigure, match=f"ring_kitinv31_freq has 2 values at {TT}"):
        rings.read_report(path)


def test_row_in_another_unit(tmp_path):
    lines = value_lines()
    for line in lines:
        if line[0] == "ring_cmc31_freq":
            line[3] = "ps"
    path = write(tmp_path, lines)
    with pytest.raises(rings.BadFigure, match="ring_cmc31_freq at .* is in 'ps', expected MHz"):
        rings.read_report(path)


def test_figure_from_the_schematic(tmp_path):
    lines = value_lines()
    for line in lines:
        if line[0].startswith("ring_cmc31_"):
            line[4] = "schematic"
    path = write(tmp_path, lines)
    with pytest.raises(rings.BadFigure, match="comes from the schematic netlist"):
        rings.read_report(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "abrisk.rings", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def carry_table(tmp_path, mean="20.0", extraction="rc"):
    path = tmp_path / "carry_tt.txt"
    path.write_text("| Cell | Extraction | Carry output | Carry rise (ps) | Carry fall (ps) | Mean (ps) | Energy (fJ) |\n"
                    "|---|---|---|---|---|---|---|\n"
                    f"| abr_fa_cmc_1 | {extraction} | COUT_N, inverting | 24.0 | 16.0 | {mean} | 16.39 |\n"
                    f"| sky130_fd_sc_hd__fa_1 | {extraction} | COUT, non-inverting | 30.0 | 22.0 | 26.0 | 34.72 |\n")
    return path


def carry(delay_ps, extraction="rc"):
    return rings.Carry(delay_ps, extraction, "carry_tt.txt")


@pytest.mark.parametrize("carry_ps, passes", [(25.0, True), (25.0 / 0.999, False), (25.0 / 1.5, True),
                                              (25.0 / 1.501, False)])
def test_ring_over_carry_ratio_at_its_bounds(carry_ps, passes):
    # ring_cmc31 has 25 ps at tt in the good report
    if passes:
        assert rings.wire_ratio(GOOD, carry(carry_ps)) == approx(25.0 / carry_ps)
    else:
        with pytest.raises(rings.RatioOutOfBounds, match="outside 1 to 1.5"):
            rings.wire_ratio(GOOD, carry(carry_ps))


@pytest.mark.parametrize("ring, bench", [("c", "rc"), ("rc", "c")])
def test_ring_over_carry_ratio_refuses_a_mixed_pair(ring, bench):
    table = {name: {corner: Figures(figures.freq_mhz, figures.stage_ps, figures.energy_fj, ring)
                    for corner, figures in corners.items()}
             for name, corners in GOOD.items()}
    with pytest.raises(rings.MixedExtractions, match=f"ring_cmc31 at {TT} over .*: {ring} beside {bench}"):
        rings.wire_ratio(table, carry(20.0, bench))


@pytest.mark.parametrize("extraction", ["c", "rc"])
def test_carry_delay_is_the_mirror_adders_mean(tmp_path, extraction):
    path = carry_table(tmp_path, extraction=extraction)
    assert rings.read_carry(path) == rings.Carry(20.0, extraction, path)
    assert rings.carry_delay(path) == 20.0


@pytest.mark.parametrize("mean, error, message", [("fast", rings.BadFigure, "'fast', not a number"),
                                                  ("nan", rings.BadFigure, "not a positive number"),
                                                  (None, rings.MissingFigure, "no table row of abr_fa_cmc_1")])
def test_garbled_carry_table_fails(tmp_path, mean, error, message):
    path = carry_table(tmp_path, mean or "1")
    if mean is None:
        path.write_text(path.read_text().replace("| abr_fa_cmc_1 |", "| abr_fa_cmc_2 |"))
    with pytest.raises(error, match=message):
        rings.carry_delay(path)


def test_carry_table_without_its_extraction_fails(tmp_path):
    path = tmp_path / "carry_tt.txt"
    path.write_text("| Cell | Carry output | Carry rise (ps) | Carry fall (ps) | Mean (ps) | Energy (fJ) |\n"
                    "|---|---|---|---|---|---|\n"
                    "| abr_fa_cmc_1 | COUT_N, inverting | 24.0 | 16.0 | 20.0 | 16.39 |\n")
    with pytest.raises(rings.MissingFigure, match="the carry table names no extraction"):
        rings.read_carry(path)


def test_carry_table_with_an_unknown_extraction_fails(tmp_path):
    with pytest.raises(rings.BadFigure, match="the extraction of abr_fa_cmc_1 is 'lumped', not c or rc"):
        rings.read_carry(carry_table(tmp_path, extraction="lumped"))


def test_missing_carry_table_fails(tmp_path):
    with pytest.raises(rings.MissingReport, match="cannot read the carry bench's table"):
        rings.carry_delay(tmp_path / "carry_tt.txt")


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=abrisk", "-c", "user.email=abrisk@localhost",
                    *arguments], check=True, capture_output=True)


def test_commit_names_head_and_uncommitted_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-q", "-m", "First table")
    clean = rings.commit(tmp_path)
    assert re.fullmatch(r'[0-9a-f]{7,} "First table"', clean)

    (tmp_path / "a.txt").write_text("two\n")
    assert rings.commit(tmp_path) == clean + ", with uncommitted changes"


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(rings.NoCommit, match=f"cannot read the commit of {re.escape(str(tmp_path))}"):
        rings.commit(tmp_path)


def test_command_line(tmp_path):
    path = write(tmp_path)
    out = tmp_path / "runs" / "structures.md"
    table = carry_table(tmp_path)
    done = run(path, "--carry", table, "--out", out)
    assert done.returncode == 0, done.stderr
    first = out.read_text().splitlines()[0]
    assert first.startswith(f"Generated by `python -m abrisk.rings {path} --carry {table} --out {out}` on commit ")
    assert re.search(r'on commit [0-9a-f]{7,} ".*"(, with uncommitted changes)?, from the spec rows', first)


def test_command_line_fails_on_bad_input(tmp_path):
    path = write(tmp_path, [line for line in value_lines() if line[:2] != ["ring_cmc31_freq", TT]])
    out = tmp_path / "rings.md"
    done = run(path, "--out", out, "--carry", carry_table(tmp_path))
    assert done.returncode != 0
    assert f"rings: {path.parent / rings.VALUES}: ring_cmc31_freq" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("bench", ["c", "rc"])
def test_command_line_refuses_a_carry_table_of_the_other_extraction(tmp_path, bench):
    ring = "c" if bench == "rc" else "rc"
    counts = {name: (count if ring == "rc" else 0) for name, count in RESISTIVE.items()}
    path = write(tmp_path, document=report(value_lines(), counts))
    out = tmp_path / "structures.md"
    done = run(path, "--out", out, "--carry", carry_table(tmp_path, extraction=bench))
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == [
        f"rings: ring_cmc31 at {TT} over the carry bench's {tmp_path / 'carry_tt.txt'}: {ring} beside {bench}, and a "
        "ratio needs both figures from one extraction"]
    assert not out.exists()
