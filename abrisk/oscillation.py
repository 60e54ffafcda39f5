import argparse
import math
import pathlib
import re
import sys
import tempfile
import time
from dataclasses import dataclass

import numpy

from . import spice
from .spice import LIMITS, ROOT
from .structures import STRUCTURES, StructureError, schematic, subckt_ports

RUNS = ROOT / "build" / "oscillation"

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

# report units
NS, PS, MHZ = 1e9, 1e12, 1e-6


class OscillationError(spice.SpiceError):
    pass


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
    with spice.errors_as(OscillationError):
        entries = spice.read_limits(limits).get("corner", [])
        names = [entry.get("name") for entry in entries]
        if name not in names:
            chosen = [entry.get("name") for entry in entries if entry.get("process") == name]
            if len(chosen) != 1:
                listed = ", ".join(map(str, names)) or "none"
                raise OscillationError(f"corner '{name}' names {len(chosen)} corners of {limits}, which lists {listed}")
            name = chosen[0]
        return spice.corner(name, limits)


def ring_structure(name):
    if name not in STRUCTURES:
        raise OscillationError(f"no structure named {name} ({', '.join(STRUCTURES)})")
    structure = STRUCTURES[name]
    if structure.ring is None:
        raise OscillationError(f"{name} is no ring")
    return structure


def netlists(structure, folder=None):
    """Extracted netlist of every distinct cell, each with the port order of its schematic."""
    paths = []
    for cell in dict.fromkeys(one.cell for one in structure.others):
        path = pathlib.Path(folder or spice.EXTRACTED) / f"{cell}.spice"
        with spice.errors_as(OscillationError):
            found = spice.read_netlist(path, cell).ports
        try:
            ports = subckt_ports(cell)
        except StructureError as error:
            raise OscillationError(str(error)) from None
        if list(found) != ports:
            raise OscillationError(f"{path}: ports of {cell} are {' '.join(found)}, "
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
    lines = spice.header(f"oscillation of {structure.name} at {chosen.name}", chosen,
                         [*paths, folder / "ring.spice"], options="klu")
    lines += ["",
              f"vdd vdd 0 {chosen.vdd:g}",
              "vss vss 0 0",
              f"xring out vdd vss {structure.name}",
              f".ic v({start})=0"]
    control = [f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
               "let points = length(time)",
               "echo RESULT points $&points",
               "set wr_singlescale",
               "set wr_vecnames",
               f"wrdata start.txt v({start})"]
    deck = folder / "oscillation.sp"
    deck.write_text("\n".join(lines + spice.control(control)))
    return deck


def run(deck, names=()):
    with spice.errors_as(OscillationError):
        return spice.run(deck, names, fatal=FATAL, timeout=TIMEOUT)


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
    points = run(deck, ["points"])["points"]

    # a short waveform file would pass for a short run, so its rows must match ngspice's count of points
    waveform = deck.parent / "start.txt"
    try:
        text = waveform.read_text()
    except OSError as error:
        raise OscillationError(f"cannot read the waveform: {error}") from None
    rows = sum(1 for line in text.splitlines() if line.strip()) - 1
    if not math.isclose(rows, points):
        raise OscillationError(f"{waveform} holds {rows} rows, ngspice reported {points:g} time points")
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
