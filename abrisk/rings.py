import argparse
import csv
import json
import math
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

from .spice import EXTRACTIONS

RINGS = ("ring_cmc31", "ring_kitfa31", "ring_kitinv31")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
MIRROR, KIT = "ring_cmc31", "ring_kitfa31"

# spec row of each figure (RING_SUFFIX) and the unit that the row carries
ROWS = {"freq_mhz": ("freq", "MHz"), "stage_ps": ("stage", "ps"), "energy_fj": ("energy", "fJ")}

# the pex item of each cell gives the resistors of its netlist
RESISTORS = re.compile(r"\b(\d+) resistors? of wiring\b")

# the carry bench of abr_fa_cmc_1, whose stage delay the ring's is set against (case 1 of the second review)
ROOT = pathlib.Path(__file__).resolve().parents[1]
CARRY = ROOT / "runs" / "carry_tt.txt"
CARRY_RC = ROOT / "runs" / "carry_tt_rc.txt"
CARRY_CELL = "abr_fa_cmc_1"
# A ring stage cannot switch faster than the same stage driven and loaded directly, so a ratio under 1 is a
# measurement fault. The routed net between stages adds about 1.1 fF to a carry net of about 10 fF, and the routes
# over the cells load their inner nodes too; past half the bench delay the block, not the cell, is at fault.
RATIO_BOUNDS = (1.0, 1.5)

# signoff writes the value of each row at each corner here, beside report.json
VALUES = pathlib.Path("spec") / "values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]


class RingsError(Exception):
    pass


class MissingReport(RingsError):
    pass


class UnreadableReport(RingsError):
    pass


class MissingSection(RingsError):
    pass


class MissingRing(RingsError):
    pass


class MissingCorner(RingsError):
    pass


class MissingFigure(RingsError):
    pass


class BadFigure(RingsError):
    pass


class RatioOutOfBounds(RingsError):
    pass


class MixedExtractions(RingsError):
    pass


class NoCommit(RingsError):
    pass


@dataclass(frozen=True)
class Figures:
    freq_mhz: float
    stage_ps: float
    energy_fj: float
    extraction: str


@dataclass(frozen=True)
class Carry:
    delay_ps: float
    extraction: str
    path: pathlib.Path


def row_name(ring, figure):
    return f"{ring}_{ROWS[figure][0]}"


def load(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MissingReport(f"there is no report at {path}; run 'signoff run signoff/{path.parent.name}.toml' "
                            "first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise UnreadableReport(f"cannot read {path}: {error}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise UnreadableReport(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise UnreadableReport(f"{path} holds no JSON object")

    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        left_out = "spec" in (report.get("not_run") or [])
        raise MissingSection(f"{path} has no checks.spec section, which holds the ring benches"
                             + (" (that run left the spec check out)" if left_out else ""))
    return report


def read_values(path):
    """{row: {where: [(line number, entry)]}} of the values table beside the report."""
    source = path.parent / VALUES
    try:
        with open(source, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise MissingSection(f"{path}: there is no {source}, which the spec check writes beside the report") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise UnreadableReport(f"{path}: cannot read {source}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise UnreadableReport(f"{source} does not begin with the header {','.join(HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise UnreadableReport(f"{source}:{number}: {len(line)} fields, expected {len(HEADER)}")
        entry = dict(zip(HEADER, line))
        values.setdefault(entry["row"], {}).setdefault(entry["where"], []).append((number, entry))
    return source, values


def reason(report, rows):
    """What the report says about the first of these rows that it mentions, or ""."""
    spec = report["checks"]["spec"]
    for row in rows:
        for item in spec.get("items") or []:
            if isinstance(item, dict) and item.get("name") == row and item.get("text"):
                return f"; signoff says of {row}: {item['text']}"
        for note in spec.get("notes") or []:
            if isinstance(note, str) and note.startswith(f"stretch row {row}, "):
                return f"; signoff says: {note}"
    return ""


def figure_value(source, values, ring, corner, figure):
    row = row_name(ring, figure)
    unit = ROWS[figure][1]
    if corner not in values[row]:
        found = ", ".join(values[row]) or "none"
        raise MissingCorner(f"{source}: {row} ({ring}.{figure}) has no value at {corner} (it has {found})")

    entries = values[row][corner]
    if len(entries) > 1:
        lines = ", ".join(str(number) for number, _ in entries)
        raise BadFigure(f"{source}: {row} has {len(entries)} values at {corner} (lines {lines}); "
                        f"the bench must print {figure} once a run")

    number, entry = entries[0]
    where = f"{source}:{number}: {row} at {corner}"
    if entry["unit"] != unit:
        raise BadFigure(f"{where} is in '{entry['unit']}', expected {unit}; the row may measure another figure")
    if entry["netlist"] != "layout":
        raise BadFigure(f"{where} comes from the {entry['netlist'] or 'unnamed'} netlist, and the table needs the "
                        "extracted layout")
    try:
        value = float(entry["value"])
    except ValueError:
        raise BadFigure(f"{where} is '{entry['value']}', not a number") from None
    if not math.isfinite(value):
        raise BadFigure(f"{where} is {entry['value']}, not a finite number")
    if value <= 0:
        raise BadFigure(f"{where} is {entry['value']}, and {figure} must be positive")
    return value


def extraction(path, report, ring):
    """c or rc, from the resistor count that the pex item of the ring gives for its netlist."""
    pex = report["checks"].get("pex")
    if not isinstance(pex, dict):
        raise MissingSection(f"{path} has no checks.pex section, which gives the extraction of each ring")
    items = [item for item in pex.get("items") or [] if isinstance(item, dict) and item.get("name") == ring]
    if not items:
        raise MissingRing(f"{path}: the pex check has no item of {ring}, which gives its extraction")
    text = str(items[0].get("text", ""))
    found = RESISTORS.search(text)
    if not found:
        raise UnreadableReport(f"{path}: the pex item of {ring} gives no resistor count ('{text}')")
    return "rc" if int(found.group(1)) else "c"


def read_report(path):
    """{ring: {corner: Figures}} from a sign-off report and the values table beside it."""
    path = pathlib.Path(path)
    report = load(path)
    source, values = read_values(path)

    table = {}
    for ring in RINGS:
        rows = {figure: row_name(ring, figure) for figure in ROWS}
        if not any(row in values for row in rows.values()):
            said = reason(report, rows.values()) or "; the report names none of them either, so the configuration may lack those [[spec]] rows"
            raise MissingRing(f"{path}: {source} holds no row of {ring} ({', '.join(rows.values())}){said}")
        for figure, row in rows.items():
            if row not in values:
                raise MissingFigure(f"{path}: {source} holds no row {row}, so {ring}.{figure} is missing"
                                    + reason(report, [row]))
        parasitics = extraction(path, report, ring)
        table[ring] = {corner: Figures(**{figure: figure_value(source, values, ring, corner, figure) for figure in ROWS},
                                       extraction=parasitics)
                       for corner in CORNERS}
    return table


def one_extraction(first, second, what):
    """The extraction of two figures that are set beside each other, which must be the same."""
    if first.extraction != second.extraction:
        raise MixedExtractions(f"{what}: {first.extraction} beside {second.extraction}, and a ratio needs both "
                               "figures from one extraction")
    return first.extraction


def ratios(table):
    """{corner: Figures} of the mirror adder's ring over the kit fa_1 ring."""
    found = {}
    for corner in CORNERS:
        mirror, kit = table[MIRROR][corner], table[KIT][corner]
        common = one_extraction(mirror, kit, f"{MIRROR} over {KIT} at {corner}")
        found[corner] = Figures(**{figure: getattr(mirror, figure) / getattr(kit, figure) for figure in ROWS},
                                extraction=common)
    return found


def read_carry(path):
    """Mean carry delay (ps) of the mirror adder and its extraction, from the carry bench's table."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MissingReport(f"cannot read the carry bench's table {path}: {error}") from None

    columns = None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Cell" and "Mean (ps)" in cells:
            if "Extraction" not in cells:
                raise MissingFigure(f"{path}: the carry table names no extraction, so its delay cannot be set beside a "
                                    "ring's")
            columns = {name: cells.index(name) for name in ("Extraction", "Mean (ps)")}
            width = len(cells)
        elif columns and cells[0] == CARRY_CELL and len(cells) == width:
            kind, mean = cells[columns["Extraction"]], cells[columns["Mean (ps)"]]
            if kind not in EXTRACTIONS:
                raise BadFigure(f"{path}: the extraction of {CARRY_CELL} is '{kind}', not {' or '.join(EXTRACTIONS)}")
            try:
                value = float(mean)
            except ValueError:
                raise BadFigure(f"{path}: the mean delay of {CARRY_CELL} is '{mean}', not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise BadFigure(f"{path}: the mean delay of {CARRY_CELL} is {mean}, not a positive number")
            return Carry(value, kind, path)
    raise MissingFigure(f"{path} has no table row of {CARRY_CELL} with its mean carry delay")


def carry_delay(path=CARRY):
    """Mean carry delay (ps) of the mirror adder in the carry bench's table."""
    return read_carry(path).delay_ps


def wire_ratio(table, carry, bounds=RATIO_BOUNDS):
    """Stage delay of the mirror adder's ring at tt over its carry bench delay, held within bounds."""
    ring = table[MIRROR][CORNERS[0]]
    one_extraction(ring, carry, f"{MIRROR} at {CORNERS[0]} over the carry bench's {carry.path}")
    ratio = ring.stage_ps / carry.delay_ps
    low, high = bounds
    if not low <= ratio <= high:
        raise RatioOutOfBounds(f"{MIRROR} has a stage delay of {ring.stage_ps:.1f} ps at {CORNERS[0]}, {ratio:.3f} "
                               f"times the carry bench's {carry.delay_ps:.1f} ps, outside {low:g} to {high:g}")
    return ratio


def commit(root=ROOT):
    """HEAD of the project as 'hash "subject"', with a note when the tree differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h \"%s\""], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except subprocess.CalledProcessError as error:
        said = error.stderr.strip().splitlines() or [f"git exited with {error.returncode}"]
        raise NoCommit(f"cannot read the commit of {root}: {said[0]}") from None
    except OSError as error:
        raise NoCommit(f"cannot read the commit of {root}: {error}") from None
    if not head:
        raise NoCommit(f"{root} has no commit")
    return head + (", with uncommitted changes" if changes else "")


def shown(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def markdown(table, command, made_on, carry=None):
    lines = [
        f"Generated by `{command}` on commit {made_on}, from the spec rows of that sign-off run ({VALUES} beside the "
        "report).",
        "",
        "Every figure is measured on the extracted ring at the corner named, as its bench prints it. The extraction "
        "is that of the ring's netlist in the same run: c for capacitance only, rc with the resistance of the wiring.",
        "",
        "| Ring | Extraction | Corner | Frequency (MHz) | Stage delay (ps) | Energy per stage transition (fJ) |",
        "|---|---|---|---|---|---|",
    ]
    for ring in RINGS:
        for corner in CORNERS:
            figures = table[ring][corner]
            lines.append(f"| {ring} | {figures.extraction} | {corner} | {figures.freq_mhz:.1f} | {figures.stage_ps:.2f} "
                         f"| {figures.energy_fj:.2f} |")

    found = ratios(table)
    lines += [
        "",
        f"abr_fa_cmc_1 against the kit fa_1, as {MIRROR} over {KIT}, both on the {found[CORNERS[0]].extraction} "
        "extraction:",
        "",
        "| Corner | Frequency | Stage delay | Energy per stage transition |",
        "|---|---|---|---|",
    ]
    for corner, ratio in found.items():
        lines.append(f"| {corner} | {ratio.freq_mhz:.3f} | {ratio.stage_ps:.3f} | {ratio.energy_fj:.3f} |")
    if carry is not None:
        lines += ["",
                  f"The stage delay of {MIRROR} at {CORNERS[0]} is {wire_ratio(table, carry):.3f} times the mean carry "
                  f"delay of {CARRY_CELL} in the carry bench ({carry.delay_ps:.1f} ps on the {carry.extraction} "
                  f"extraction, {shown(carry.path)}), within {RATIO_BOUNDS[0]:g} to {RATIO_BOUNDS[1]:g}."]
    return "\n".join(lines) + "\n"


def write_table(table, out, command, made_on, carry=None):
    text = markdown(table, command, made_on, carry)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.rings",
                                     description="ring frequency table from a sign-off report")
    parser.add_argument("report", help="report.json of a sign-off run, such as build/signoff/structures/report.json")
    parser.add_argument("--out", required=True, help="Markdown file to write, such as runs/structures.md")
    parser.add_argument("--carry", default=shown(CARRY_RC),
                        help="table of the carry bench on the rings' extraction (runs/carry_tt_rc.txt)")
    args = parser.parse_args(argv)

    try:
        table = read_report(args.report)
        carry = read_carry(args.carry)
        wire_ratio(table, carry)
        made_on = commit()
        write_table(table, args.out, f"python -m abrisk.rings {args.report} --carry {args.carry} --out {args.out}",
                    made_on, carry)
    except RingsError as error:
        sys.exit(f"rings: {error}")
    except OSError as error:
        sys.exit(f"rings: cannot write {args.out}: {error}")
    print(f"rings: wrote {args.out}")


if __name__ == "__main__":
    main()
