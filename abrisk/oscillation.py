import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass

import numpy

from .library import ROOT
from .structures import STRUCTURES, StructureError, schematic, subckt_ports

RUNS = ROOT / "build" / "oscillation"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "abr.limits.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# the simulated time is a count of expected periods, each twice the loop length times this stage delay
STAGE_DELAY = 250e-12
SETTLING = 2
MEASURED = 4
# seven rising edges are needed, and three more periods leave room for the first edge and a slow ring
SIMULATED = 10
MAX_STEP = 30e-12

SWING = 0.9
MIN_SAMPLES = 50
# safety net for a hung ngspice, never a limit on a healthy run; reaching it fails the check
TIMEOUT = 3600

# ngspice drops a garbled instance line with no more than a warning, so every warning fails the run too
FATAL = re.compile(r"\b(error|fatal|failed|aborted|singular|timestep too small|no such|warning|ignored)\b", re.I)
POINTS = re.compile(r"^RESULT points (\S+)\s*$", re.M)

# report units
NS, PS, MHZ = 1e9, 1e12, 1e-6


class OscillationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: pathlib.Path


@dataclass(frozen=True)
class Figures:
    period: float
    swing: float
    spread: float
    vdd: float

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def share(self):
        return self.swing / self.vdd


def corner(name, limits=LIMITS):
    """A corner of the limits file, by its name or by its process where only one corner has that process."""
    limits = pathlib.Path(limits)
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OscillationError(f"cannot read the corners of {limits}: {error}") from None
    entries = table.get("corner", [])
    chosen = [entry for entry in entries if entry.get("name") == name]
    if not chosen:
        chosen = [entry for entry in entries if entry.get("process") == name]
    if len(chosen) != 1:
        listed = ", ".join(str(entry.get("name")) for entry in entries) or "none"
        raise OscillationError(f"corner '{name}' names {len(chosen)} corners of {limits}, which lists {listed}")
    entry = chosen[0]
    try:
        process, vdd, temp = str(entry["process"]), float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise OscillationError(f"corner '{entry.get('name')}' of {limits} lacks process, vdd or temp ({error})") from None
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not models.is_file():
        raise OscillationError(f"no device models at {models}")
    if not re.search(rf"^\.lib\s+{re.escape(process)}\s*$", models.read_text(), re.M | re.I):
        raise OscillationError(f"{models} has no section '{process}'")
    return Corner(entry["name"], process, vdd, temp, models)


def ring_structure(name):
    if name not in STRUCTURES:
        raise OscillationError(f"no structure named {name} ({', '.join(STRUCTURES)})")
    structure = STRUCTURES[name]
    if structure.ring is None:
        raise OscillationError(f"{name} is no ring")
    return structure


def netlists(structure, folder=EXTRACTED):
    """Extracted netlist of every distinct cell, each with the port order of its schematic."""
    paths = []
    for cell in dict.fromkeys(one.cell for one in structure.others):
        path = pathlib.Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise OscillationError(f"extracted netlist of {cell} is missing at {path}; "
                                   f"run 'signoff extract signoff/abr.toml {cell}'")
        found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
        if not found:
            raise OscillationError(f"{path} holds no .subckt {cell}")
        try:
            ports = subckt_ports(cell)
        except StructureError as error:
            raise OscillationError(str(error)) from None
        if found.group(1).split() != ports:
            raise OscillationError(f"{path}: ports of {cell} are {found.group(1).strip()}, "
                                   f"its schematic has {' '.join(ports)}")
        paths.append(path)
    return paths


def expected_period(structure):
    return len(structure.ring.loop) * 2 * STAGE_DELAY


def write_deck(structure, chosen, paths, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.spice").write_text(schematic(structure))
    stop = SIMULATED * expected_period(structure)
    start = f"xring.{structure.ring.start}"
    lines = [f"* oscillation of {structure.name} at {chosen.name}",
             f".lib \"{chosen.models}\" {chosen.process}"]
    lines += [f".include \"{path.resolve()}\"" for path in paths]
    lines += [".include \"ring.spice\"",
              f".temp {chosen.temp:g}",
              ".options klu",
              "",
              f"vdd vdd 0 {chosen.vdd:g}",
              "vss vss 0 0",
              f"xring out vdd vss {structure.name}",
              f".ic v({start})=0",
              "",
              ".control",
              "set num_threads=1",
              f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
              "let points = length(time)",
              "echo RESULT points $&points",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata start.txt v({start})",
              "quit",
              ".endc",
              ".end",
              ""]
    deck = folder / "oscillation.sp"
    deck.write_text("\n".join(lines))
    return deck


def run(deck):
    """Runs ngspice on one thread and returns its log."""
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              env=env, timeout=TIMEOUT)
    except FileNotFoundError:
        raise OscillationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        log.write_text(f"ngspice stopped after {TIMEOUT} s\n")
        raise OscillationError(f"ngspice did not finish within {TIMEOUT} s for {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    for line in text.splitlines():
        if FATAL.search(line):
            raise OscillationError(f"ngspice failed for {log}: {line.strip()}")
    if done.returncode:
        raise OscillationError(f"ngspice exited with {done.returncode} for {log}")
    return text


def samples(text):
    """Time and value columns of a waveform written by wrdata with one scale and a header."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise OscillationError("the waveform is empty")
    header = lines[0].split()
    if len(header) != 2 or header[0] != "time":
        raise OscillationError(f"the waveform header is '{lines[0].strip()}', not time and one node")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise OscillationError(f"line {number} of the waveform is not a time and a value: '{line.strip()}'")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise OscillationError(f"line {number} of the waveform is not numeric: '{line.strip()}'") from None
    table = numpy.array(rows, dtype=float).reshape(-1, 2)
    return table[:, 0], table[:, 1]


def crossings(times, values, level):
    """Times at which the waveform passes level, found by linear interpolation, and whether each one rises."""
    above = values > level
    index = numpy.flatnonzero(above[1:] != above[:-1])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index]), above[index + 1]


def measure(text, vdd):
    """Period, swing and half-period spread over periods 3 to 6 of a waveform of the start node."""
    times, values = samples(text)
    if len(times) < MIN_SAMPLES:
        raise OscillationError(f"the waveform holds {len(times)} samples, fewer than {MIN_SAMPLES}")
    bad = numpy.flatnonzero(~numpy.isfinite(times) | ~numpy.isfinite(values))
    if bad.size:
        raise OscillationError(f"sample {bad[0] + 1} of the waveform is not a number "
                               f"(time {times[bad[0]]}, value {values[bad[0]]})")
    steps = numpy.flatnonzero(numpy.diff(times) <= 0)
    if steps.size:
        raise OscillationError(f"time does not increase at sample {steps[0] + 2} of the waveform "
                               f"({times[steps[0]]:g} s, then {times[steps[0] + 1]:g} s)")

    edges, rising = crossings(times, values, vdd / 2)
    ups = edges[rising]
    needed = SETTLING + MEASURED + 1
    if len(ups) < needed:
        raise OscillationError(f"does not oscillate: {len(ups)} rising edge{'' if len(ups) == 1 else 's'} "
                               f"through VDD/2 in {times[-1] * NS:.4g} ns, where periods {SETTLING + 1} to "
                               f"{SETTLING + MEASURED} need {needed}")
    first, last = ups[SETTLING], ups[SETTLING + MEASURED]
    window = (times >= first) & (times <= last)
    swing = values[window].max() - values[window].min()
    if swing < SWING * vdd:
        raise OscillationError(f"does not oscillate: the swing over periods {SETTLING + 1} to "
                               f"{SETTLING + MEASURED} is {swing:.4g} V, {swing / vdd * 100:.1f} % of VDD, "
                               f"under {SWING * 100:g} %")
    halves = numpy.diff(edges[(edges >= first) & (edges <= last)])
    return Figures(period=(last - first) / MEASURED, swing=swing, spread=halves.max() - halves.min(), vdd=vdd)


def check(name, corner_name="tt", folder=None):
    structure = ring_structure(name)
    chosen = corner(corner_name)
    paths = netlists(structure)
    if folder is None:
        (RUNS / name).mkdir(parents=True, exist_ok=True)
        folder = tempfile.mkdtemp(prefix=f"{chosen.name}_", dir=RUNS / name)
    deck = write_deck(structure, chosen, paths, folder)
    log = run(deck)

    # a short waveform file would pass for a short run, so its rows must match ngspice's count of points
    found = POINTS.search(log)
    if not found:
        raise OscillationError(f"ngspice reported no count of time points in {deck.with_suffix('.log')}")
    waveform = deck.parent / "start.txt"
    try:
        text = waveform.read_text()
    except OSError as error:
        raise OscillationError(f"cannot read the waveform: {error}") from None
    rows = sum(1 for line in text.splitlines() if line.strip()) - 1
    if not math.isclose(rows, float(found.group(1))):
        raise OscillationError(f"{waveform} holds {rows} rows, ngspice reported {found.group(1)} time points")
    try:
        return chosen, measure(text, chosen.vdd)
    except OscillationError as error:
        raise OscillationError(f"{error}, for {waveform}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.oscillation",
                                     description="check that a ring oscillates with full swing")
    parser.add_argument("ring", nargs="?", default="ring_cmc31")
    parser.add_argument("--corner", default="tt", help="corner name or process (default tt)")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        chosen, figures = check(args.ring, args.corner)
    except OscillationError as error:
        sys.exit(f"oscillation: {args.ring} at {args.corner}: {error}")
    print(f"oscillation: {args.ring} at {chosen.name} oscillates, periods {SETTLING + 1} to {SETTLING + MEASURED} "
          f"measured, {time.monotonic() - began:.0f} s")
    print(f"period: {figures.period * NS:.3f} ns")
    print(f"frequency: {figures.frequency * MHZ:.2f} MHz")
    print(f"swing: {figures.swing:.3f} V ({figures.share * 100:.1f} % of VDD)")
    print(f"half-period spread: {figures.spread * PS:.1f} ps")


if __name__ == "__main__":
    main()
