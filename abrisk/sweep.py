import argparse
import dataclasses
import functools
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import pattern, points, spice
from .library import ROOT

sys.path.insert(0, str(ROOT))

from cells import abr_fa_cmc, cmc_grid  # noqa: E402

FOLDER = ROOT / "build" / "sweep" / "cmc"
# the library cells' netlists; a sweep keeps its points' netlists in its own folder
EXTRACTED = spice.EXTRACTED
RUNS = ROOT / "runs"
TABLE = RUNS / "sweep_cmc_tt.csv"
REFERENCE = "abr_inv_1"
# every figure of the sweep is set beside silicon, so its points and its reference take the resistive extraction
EXTRACTION = "rc"
K_NAMES = ("k_c1", "k_c2")
# how far a figure of a point simulated again may lie from the committed table
AGREE = 0.01
# a point's area must be the table's within this, in um2, or the table no longer describes the layout
AREA_AGREE = 0.01
PS, FJ, NW = 1e12, 1e15, 1e9

# energy window after each edge, long enough for the slowest point to settle at ss
WINDOW = 15e-9
# one transition of the pattern: the window, then the rest of the step over which the state's static power is taken
STEP = 20e-9
RAMP = 100e-12
# The time step is set by the truncation error, with the charge tolerance below the charge of the smallest nets
# (ngspice's default of 1e-14 C is more than a 1 fF net holds at 1.8 V, which let steps run across edges). A
# largest step of 1 ns then crosses the settled part of each transition in a few steps.
MAX_STEP = 1e-9
OPTIONS = "method=gear klu chgtol=1e-16"
# the one-transition deck that D is checked against
SINGLE_OPTIONS = "method=gear klu reltol=1e-4 chgtol=1e-17"
SINGLE_STEP = 5e-12
# a deck holds at most this many points; the runner puts one point in each deck, which measured faster
BATCH = 8
PER_DECK = 1
# a point's carry and pins must sit within this share of VDD of their rails at the end of every transition
SETTLED = 0.1
# a state's mean power below minus this is a fault of the point, not the deck's noise
STATIC_NOISE = 2e-9


class SweepError(spice.SpiceError):
    pass


@dataclasses.dataclass(frozen=True)
class Topology:
    """How the test circuit drives and loads a cell: its pins, and the side inputs that make a copy follow CIN."""
    carry: str
    sum: str
    inverted: bool
    follow: dict
    sum_load: dict


CMC = Topology(carry="COUT_N", sum="SUM_N", inverted=True, follow={"A": 1, "B": 0}, sum_load={"B": 0, "CIN": 0})


@dataclasses.dataclass(frozen=True)
class Point:
    cell: str
    netlist: pathlib.Path
    ports: tuple


def schedule(walk, step=STEP):
    """Start time of each transition of the walk; the first state settles for one step before them."""
    return [step * (index + 1) for index in range(len(walk) - 1)]


def source(walk, starts, bit, vdd):
    """PWL text of an ideal source that carries one input bit of the walk."""
    corners = [(0.0, vdd * walk[0][bit])]
    for start, (before, after) in zip(starts, zip(walk, walk[1:])):
        if before[bit] != after[bit]:
            corners += [(start, vdd * before[bit]), (start + RAMP, vdd * after[bit])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in corners) + ")"


def instance(point, name, pins, supply):
    """An X line of the point's cell: pins maps its signal ports to nets, bodies go to the supply and ground."""
    nodes = []
    for port in point.ports:
        if port in ("VPWR", "VPB"):
            nodes.append(supply)
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        elif port in pins:
            nodes.append(pins[port])
        else:
            raise SweepError(f"port {port} of {point.cell} has no net in the test circuit")
    return f"x{name} {' '.join(nodes)} {point.cell}"


def integrator(name, power):
    """A 1 F capacitor whose voltage is the energy of the power node, with the simulator's own time steps. It
    starts after the operating point, so it holds no leakage from it."""
    return [f"b{name} 0 {name} i=u(time-{RAMP / 100:g})*v({power})", f"c{name} {name} 0 1", f"r{name} {name} 0 1e15"]


def circuit(point, tag, walk, starts, vdd, topology=CMC):
    """The test circuit of one point: sources, driver copies, the device under test and its load copies."""
    supply, dut = f"vd_{tag}", f"vs_{tag}"
    lines = [f"* test circuit of {point.cell}", f"v{supply} {supply} 0 {vdd:g}", f"v{dut} {dut} 0 {vdd:g}"]
    # net power into the device under test, and the part of it through the input pins
    inputs = " + ".join(f"v(pin_{name.lower()}_{tag})*i(vin_{name.lower()}_{tag})" for name in pattern.INPUTS)
    lines += [f"binput_{tag} input_{tag} 0 v={inputs}", f"bpower_{tag} power_{tag} 0 v=-v({dut})*i(v{dut}) + v(input_{tag})"]
    lines += integrator(f"energy_{tag}", f"power_{tag}") + integrator(f"inenergy_{tag}", f"input_{tag}")
    tie = {1: supply, 0: "0"}
    for bit, name in enumerate(pattern.INPUTS):
        lines.append(f"vsrc_{name.lower()}_{tag} src_{name.lower()}_{tag} 0 {source(walk, starts, bit, vdd)}")
        pins = {port: tie[level] for port, level in topology.follow.items()}
        pins.update({"CIN": f"src_{name.lower()}_{tag}", topology.carry: f"drv_{name.lower()}_{tag}",
                     topology.sum: f"drvsum_{name.lower()}_{tag}"})
        lines.append(instance(point, f"drv_{name.lower()}_{tag}", pins, supply))
        # input energy through a 0 V source at each pin of the device under test
        lines.append(f"vin_{name.lower()}_{tag} drv_{name.lower()}_{tag} pin_{name.lower()}_{tag} 0")
    pins = {name: f"pin_{name.lower()}_{tag}" for name in pattern.INPUTS}
    pins.update({topology.carry: f"carry_{tag}", topology.sum: f"sum_{tag}"})
    lines.append(instance(point, f"dut_{tag}", pins, dut))
    load = {port: tie[level] for port, level in topology.follow.items()}
    load.update({"CIN": f"carry_{tag}", topology.carry: f"loadc_{tag}", topology.sum: f"loadcs_{tag}"})
    lines.append(instance(point, f"loadc_{tag}", load, supply))
    load = {port: tie[level] for port, level in topology.sum_load.items()}
    load.update({"A": f"sum_{tag}", topology.carry: f"loads_{tag}", topology.sum: f"loadss_{tag}"})
    lines.append(instance(point, f"loads_{tag}", load, supply))
    return lines


def saved(tag):
    """The vectors that the measures of one point read; ngspice keeps no others."""
    return ([f"v(energy_{tag})", f"v(inenergy_{tag})", f"v(power_{tag})", f"v(input_{tag})", f"v(carry_{tag})"]
            + [f"v(pin_{name.lower()}_{tag})" for name in pattern.INPUTS])


def marks(starts, step=STEP):
    """Times at which the integrators are read: each edge, the end of its window, and the end of the pattern."""
    found = []
    for start in starts:
        found += [start, start + WINDOW]
    return found + [starts[-1] + step]


def measures(tag, walk, starts, vdd, step=STEP):
    """Control lines of one point, each measure followed by its RESULT line: carry and changed-input crossings of
    each carry-toggling transition, the energy of the device under test and of its input pins in the window after
    each edge and over the rest of its step, and the carry and the pins at the end of every transition. ngspice
    prints six digits, so a crossing is reported as its time after the start of its transition. It also rounds a
    find measure to six digits, so the energy over the rest of a step is integrated on its own rather than read off
    the pattern's integrator, which would give it in steps of an attojoule."""
    if not 0 < WINDOW < step:
        raise SweepError(f"a step of {step * 1e9:g} ns leaves no rest after the {WINDOW * 1e9:g} ns energy window")
    half = vdd / 2
    pairs = pattern.transitions(walk)
    lines = []
    times = marks(starts, step)
    for name, power in ((f"energy_{tag}", f"power_{tag}"), (f"inenergy_{tag}", f"input_{tag}")):
        for number, time in enumerate(times):
            lines.append(f"meas tran {name}_at_{number} find v({name}) at={time:.6g}")
        for index in range(len(starts)):
            edge, window, end = 2 * index, 2 * index + 1, 2 * index + 2
            lines += [f"let {name}_window_{index} = {name}_at_{window} - {name}_at_{edge}",
                      f"echo RESULT {name}_window_{index} $&{name}_window_{index}",
                      f"meas tran {name}_rest_{index} integ v({power}) from={times[window]:.6g} to={times[end]:.6g}",
                      f"echo RESULT {name}_rest_{index} $&{name}_rest_{index}"]

    def crossing(name, node, start):
        return [f"meas tran {name} when v({node})={half:g} td={start:.6g} cross=1",
                f"let {name}_after = {name} - {start:.6g}", f"echo RESULT {name} $&{name}_after"]

    for index in pattern.carry_toggling(pairs):
        before, after = pairs[index]
        start = starts[index]
        lines += crossing(f"carry_{tag}_{index}", f"carry_{tag}", start)
        for bit, name in enumerate(pattern.INPUTS):
            if before[bit] != after[bit]:
                lines += crossing(f"{name.lower()}_{tag}_{index}", f"pin_{name.lower()}_{tag}", start)
    for index, start in enumerate(starts):
        for name, node in [(f"end_{tag}_{index}", f"carry_{tag}")] + [
                (f"end_{pin.lower()}_{tag}_{index}", f"pin_{pin.lower()}_{tag}") for pin in pattern.INPUTS]:
            lines += [f"meas tran {name} find v({node}) at={start + step - RAMP:.6g}", f"echo RESULT {name} $&{name}"]
    return lines


def names(tag, walk):
    pairs = pattern.transitions(walk)
    found = []
    for name in (f"energy_{tag}", f"inenergy_{tag}"):
        for index in range(len(pairs)):
            found += [f"{name}_window_{index}", f"{name}_rest_{index}"]
    for index in pattern.carry_toggling(pairs):
        before, after = pairs[index]
        found.append(f"carry_{tag}_{index}")
        found += [f"{name.lower()}_{tag}_{index}" for bit, name in enumerate(pattern.INPUTS) if before[bit] != after[bit]]
    for index in range(len(pairs)):
        found.append(f"end_{tag}_{index}")
        found += [f"end_{name.lower()}_{tag}_{index}" for name in pattern.INPUTS]
    return found


def own(values, tag, walk):
    """The measures of point tag in a deck, named as those of point 0, which is how the cache keeps them."""
    found = {}
    for name, kept in zip(names(tag, walk), names(0, walk)):
        if name not in values:
            raise SweepError(f"point {tag}: the deck reported no {name}")
        found[kept] = values[name]
    return found


def figures(values, tag, walk, starts, vdd, topology=CMC, step=STEP):
    """D (s), E (J), the ring delay (s), the mean static power (W) and the input pins' net energy (J) of one point
    from the raw measures of its test circuit. E is the energy in the window after each edge less the state's
    static power over that window, and a state's static power is its mean power over the rest of its step."""
    pairs = pattern.transitions(walk)
    for index, (before, after) in enumerate(pairs):
        levels = {f"end_{tag}_{index}": ("the carry", vdd * pattern.majority(after))}
        for bit, name in enumerate(pattern.INPUTS):
            levels[f"end_{name.lower()}_{tag}_{index}"] = (f"input {name}", vdd * (after[bit] != topology.inverted))
        for key, (what, level) in levels.items():
            if abs(values[key] - level) > SETTLED * vdd:
                raise SweepError(f"point {tag}: {what} has not settled at the end of transition {index} "
                                 f"({before} to {after}): {values[key]:.3f} V against {level:g} V")
    # crossings are times after the start of their transition
    delays = {}
    for index in pattern.carry_toggling(pairs):
        before, after = pairs[index]
        carry = values[f"carry_{tag}_{index}"]
        if carry > step:
            raise SweepError(f"point {tag}: the carry does not switch within transition {index}")
        # an input that crosses after the carry has switched did not cause it
        arrivals = [values[f"{name.lower()}_{tag}_{index}"] for bit, name in enumerate(pattern.INPUTS)
                    if before[bit] != after[bit]]
        causes = [carry - arrival for arrival in arrivals if arrival < carry]
        # A slow input on a strong stack can switch the carry before it reaches half of VDD. The delay is then
        # taken from the earliest input and is negative, so it never sets D.
        delays[index] = min(causes) if causes else carry - min(arrivals)
    # the ring stage has A = 1 and B = 0 at its pins, which inverted data reach as A = 0 and B = 1
    held = (0, 1) if topology.inverted else (1, 0)
    ring = [delays[index] for index, (before, after) in enumerate(pairs)
            if index in delays and before[:2] == held and after[:2] == held]
    if len(ring) != 2:
        raise SweepError(f"point {tag}: {len(ring)} CIN transitions at A = 1 and B = 0, where the ring delay needs 2")

    rest = step - WINDOW
    static = [values[f"energy_{tag}_rest_{index}"] / rest for index in range(len(pairs))]
    for index, power in enumerate(static):
        if power < -STATIC_NOISE:
            raise SweepError(f"point {tag}: the static power of state {pairs[index][1]}, after transition {index}, "
                             f"is {power * NW:.3g} nW, below the deck's noise of -{STATIC_NOISE * NW:g} nW")
    energy = sum(values[f"energy_{tag}_window_{index}"] - WINDOW * static[index]
                 for index in range(len(pairs))) / len(pairs)
    if energy <= 0:
        raise SweepError(f"point {tag}: the energy per transition is {energy:.4g} J once the static power of "
                         f"{sum(static) / len(pairs):.4g} W is taken out")
    inputs = sum(values[f"inenergy_{tag}_window_{index}"] - WINDOW * values[f"inenergy_{tag}_rest_{index}"] / rest
                 for index in range(len(pairs))) / len(pairs)
    return {"delay": max(delays.values()), "energy": energy, "ring_delay": sum(ring) / 2,
            "static": sum(static) / len(pairs), "input_energy": inputs, "delays": delays, "statics": static}


def deck_lines(points, corner, walk=None, probes=(), step=STEP):
    """Lines of a deck of up to eight points, each with its own supplies and test circuit, in one transient, and
    the names of its results. probes are further nets of the deck (such as xdut_0.x, a net inside the device under
    test of the first point) whose level is measured at the end of every transition, as probe_NUMBER_INDEX for the
    probe's place in the list."""
    walk = walk or pattern.eulerian()
    starts = schedule(walk, step)
    if not 1 <= len(points) <= BATCH:
        raise SweepError(f"a deck holds 1 to {BATCH} points, not {len(points)}")
    with spice.errors_as(SweepError):
        models = spice.device_models(corner)
    lines = [f"* sweep batch of {', '.join(point.cell for point in points)} at {corner.name}"] + models
    lines += [f".include \"{pathlib.Path(point.netlist).resolve()}\"" for point in points]
    lines += [f".temp {corner.temp:g}", f".options {OPTIONS}"]
    for tag, point in enumerate(points):
        lines += [""] + circuit(point, tag, walk, starts, corner.vdd)
    stop = starts[-1] + step
    control = ["", ".control", "set num_threads=1",
               "save " + " ".join([vector for tag in range(len(points)) for vector in saved(tag)]
                                  + [f"v({probe})" for probe in probes]),
               f"tran {RAMP / 10:g} {stop:.6g} 0 {MAX_STEP:g}"]
    expected = []
    for tag in range(len(points)):
        control += measures(tag, walk, starts, corner.vdd, step)
        expected += names(tag, walk)
    for number, probe in enumerate(probes):
        for index, start in enumerate(starts):
            name = f"probe_{number}_{index}"
            control += [f"meas tran {name} find v({probe}) at={start + step - RAMP:.6g}", f"echo RESULT {name} $&{name}"]
            expected.append(name)
    control += ["quit", ".endc", ".end", ""]
    return lines + control, expected


def deck(points, corner, folder, walk=None, probes=(), step=STEP):
    """Write the deck of deck_lines into folder as batch.sp; returns its path and the names of its results."""
    lines, expected = deck_lines(points, corner, walk, probes, step)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "batch.sp"
    path.write_text("\n".join(lines))
    return path, expected


def single(point, corner, before, after, folder):
    """Carry delay (s) of one transition from a settled state, and the static power (W) of its new state, the mean
    power over the rest of its step after the energy window, in a deck of its own: the second simulation that the
    pattern's figures are compared with. It loads the kit's whole library, runs with tighter tolerances and a
    largest step of 5 ps, and reads the rest's energy off the integrator, where the sweep integrates the saved
    power, so it also checks the sweep's model lines, time step and energy integration."""
    walk = [tuple(before), tuple(after)]
    if pattern.majority(walk[0]) == pattern.majority(walk[1]):
        raise SweepError(f"{walk[0]} to {walk[1]} does not change the carry")
    half = corner.vdd / 2
    lines = [f"* one transition of {point.cell} at {corner.name}", f".lib \"{corner.models}\" {corner.process}",
             f".include \"{pathlib.Path(point.netlist).resolve()}\"", f".temp {corner.temp:g}",
             f".options {SINGLE_OPTIONS}", ""] + circuit(point, 0, walk, [STEP], corner.vdd)
    control = ["", ".control", "set num_threads=1", f"tran {SINGLE_STEP / 2:g} {2 * STEP:.6g} 0 {SINGLE_STEP:g}"]
    changed = [name.lower() for bit, name in enumerate(pattern.INPUTS) if walk[0][bit] != walk[1][bit]]
    for name, node in [("carry", "carry_0")] + [(name, f"pin_{name}_0") for name in changed]:
        control += [f"meas tran {name} when v({node})={half:g} td={STEP:.6g} cross=1", f"echo RESULT {name} $&{name}"]
    control += [f"meas tran settled find v(energy_0) at={STEP + WINDOW:.6g}",
                f"meas tran ended find v(energy_0) at={2 * STEP:.6g}",
                f"let static = (ended - settled) / {STEP - WINDOW:.6g}", "echo RESULT static $&static"]
    control += ["quit", ".endc", ".end", ""]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "single.sp"
    path.write_text("\n".join(lines + control))
    values = spice.run(path, ["carry", "static"] + changed)
    causes = [values["carry"] - values[name] for name in changed if values[name] < values["carry"]]
    if not causes:
        raise SweepError(f"{point.cell}: no input that changed switches before the carry")
    return {"delay": min(causes), "static": values["static"]}


def leakage(point, corner, folder, topology=CMC):
    """Power (W) that the device under test draws at the operating point of each input state in the test circuit,
    keyed by the state at its pins. This is the leakage floor under the static power, which settles towards it."""
    lines = [f"* leakage of {point.cell} at {corner.name}"]
    with spice.errors_as(SweepError):
        lines += spice.device_models(corner)
    lines += [f".include \"{pathlib.Path(point.netlist).resolve()}\"", f".temp {corner.temp:g}",
              f".options {OPTIONS}"]
    control = ["", ".control", "set num_threads=1", "op"]
    states = {}
    for tag, state in enumerate(pattern.STATES):
        lines += [""] + circuit(point, tag, [state], [], corner.vdd, topology)
        states[f"leak_{tag}"] = tuple(int(bit != topology.inverted) for bit in state)
        control += [f"let leak_{tag} = -v(vs_{tag}) * i(vvs_{tag})", f"echo RESULT leak_{tag} $&leak_{tag}"]
    control += ["quit", ".endc", ".end", ""]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "leakage.sp"
    path.write_text("\n".join(lines + control))
    with spice.errors_as(SweepError):
        values = spice.run(path, list(states))
    return {state: values[name] for name, state in states.items()}


@dataclasses.dataclass(frozen=True)
class Reference:
    """D_ref (s) and E_ref (J), the FO4 delay and switching energy of the extracted abr_inv_1 at one corner."""
    corner: str
    delay: float
    energy: float
    path: pathlib.Path
    extraction: str = EXTRACTION

    @property
    def digest(self):
        text = f"{REFERENCE} {self.corner} {self.extraction} {self.delay!r} {self.energy!r}"
        return hashlib.sha256(text.encode()).hexdigest()[:16]

    @property
    def label(self):
        return (f"reference {self.digest} ({REFERENCE} at {self.corner} on the {self.extraction} extraction: "
                f"D_ref {self.delay * PS:g} ps, E_ref {self.energy * FJ:g} fJ)")


def fo4_table(corner):
    return RUNS / f"fo4_{corner.process}.txt"


def reference(corner, path=None, extraction=EXTRACTION):
    """The reference of the sweep's own corner and extraction, from the FO4 table of that corner. A table made at
    another corner or on another extraction is refused."""
    path = pathlib.Path(path or fo4_table(corner))
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SweepError(f"no FO4 reference of {REFERENCE} at {corner.name}: cannot read {path} "
                         f"({error.strerror}); run 'make fo4'") from None
    except UnicodeDecodeError as error:
        raise SweepError(f"{path} is not a text table (byte {error.start} is not UTF-8)") from None
    made = re.search(r"\bat corner (\S+) \(", text.splitlines()[0] if text else "")
    if not made:
        raise SweepError(f"{path}: its first line names no corner")
    if made.group(1) != corner.name:
        raise SweepError(f"{path} was made at {made.group(1)}, so it is no reference for a sweep at {corner.name}")
    taken = re.search(r"\bon the (\S+) extraction\b", text.splitlines()[0])
    if not taken:
        raise SweepError(f"{path}: its first line names no extraction; run 'make fo4'")
    if taken.group(1) != extraction:
        raise SweepError(f"{path} was made on the {taken.group(1)} extraction, so it is no reference for a sweep on "
                         f"the {extraction} extraction")
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == REFERENCE and len(cells) >= 5:
            try:
                delay, energy = float(cells[3]), float(cells[4])
            except ValueError:
                raise SweepError(f"{path}: the row of {REFERENCE} holds '{cells[3]}' and '{cells[4]}', not numbers") from None
            # checked in seconds and joules, where a tiny figure in ps or fJ becomes zero
            delay, energy = delay / PS, energy / FJ
            if not all(math.isfinite(value) and value > 0 for value in (delay, energy)):
                raise SweepError(f"{path}: the FO4 figures of {REFERENCE} must be positive finite numbers, not "
                                 f"D_ref '{cells[3]}' ps and E_ref '{cells[4]}' fJ")
            return Reference(corner.name, delay, energy, path, extraction)
    raise SweepError(f"{path} has no row of {REFERENCE}")


def table_reference(table):
    """The reference digest that the first line of a points table carries."""
    found = re.search(r"\breference ([0-9a-f]{16})\b", table.source)
    if not found:
        raise SweepError(f"{table.path}: its first line carries no reference digest; make the table again")
    return found.group(1)


def file_digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


@functools.cache
def model_digest(path):
    return file_digest(path)


def digest(point, corner, reference, step=STEP):
    """Digest of what a point's figures follow from: its extracted netlist, its deck with the models it loads,
    and the reference that normalises them."""
    lines, _ = deck_lines([point], corner, step=step)
    netlist = pathlib.Path(point.netlist).resolve()
    models = [line.split('"')[1] for line in lines if line.startswith(".include") and str(netlist) not in line]
    text = [line for line in lines if str(netlist) not in line]
    hashed = hashlib.sha256()
    for part in [file_digest(netlist)] + [model_digest(model) for model in models] + text + [reference.digest]:
        hashed.update(part.encode() + b"\n")
    return hashed.hexdigest()


def cached(record, wanted, walk=None):
    """The cached record of a point, or None where the record is missing, garbled, of another digest or short of a
    raw measure."""
    try:
        found = json.loads(pathlib.Path(record).read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(found, dict) or found.get("digest") != wanted:
        return None
    measures_of = found.get("measures")
    if not isinstance(measures_of, dict):
        return None
    for name in names(0, walk or pattern.eulerian()):
        value = measures_of.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            return None
    return found


def say(text):
    print(f"sweep: {text}", flush=True)


def extract(names, folder, jobs):
    """Extracted netlists of the points in folder/extracted, by signoff extract on the points' own configuration."""
    extracted = folder / "extracted"
    done = subprocess.run(["signoff", "extract", str(folder / "grid.toml"), *names, "--to", str(extracted),
                           "--out", str(folder / "extract_logs"), "-j", str(jobs)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SweepError(f"signoff extract failed for {names[0]} and others: {(done.stdout + done.stderr)[-400:]}")
    missing = [name for name in names if not (extracted / f"{name}.spice").is_file()]
    if missing:
        raise SweepError(f"signoff extract wrote no netlist for {', '.join(missing[:4])}")


def simulate(batch, corner, folder, usage=None, step=STEP):
    """Run one deck of up to eight points and return the raw measures of each, keyed by cell and named as those of
    point 0. A dict given as usage receives the deck's seconds and the largest resident memory of its ngspice
    process in bytes."""
    walk = pattern.eulerian()
    deck_path, expected = deck(batch, corner, folder, walk, step=step)
    began = time.monotonic()
    measured = {}
    values = spice.run(deck_path, expected, usage=measured)
    if usage is not None:
        usage.update(seconds=time.monotonic() - began, memory=measured["memory"])
    return {point.cell: own(values, tag, walk) for tag, point in enumerate(batch)}


def evaluate(measures, cell, corner, step=STEP):
    """The figures of one point from its raw measures, with the cell named in any error."""
    walk = pattern.eulerian()
    try:
        return figures(measures, 0, walk, schedule(walk, step), corner.vdd, step=step)
    except (SweepError, KeyError) as error:
        raise SweepError(f"{cell} at {corner.name}: {error}") from None


def store(record, path):
    """Write a cache record whole or not at all, so that a stopped sweep leaves no half record."""
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(json.dumps(record))
    os.replace(partial, path)


def run(chosen, corner_name="tt_025C_1v80", jobs=None, folder=FOLDER, step=STEP):
    """Generate, extract and simulate the chosen (K_C1, K_C2) points; returns the table's points in K order and
    the reference that normalises them. A point whose cache record carries the digest of its netlist, deck and
    reference keeps its raw measures, and the figures of every point are worked out from them on each run."""
    jobs = jobs or len(os.sched_getaffinity(0))
    folder = pathlib.Path(folder)
    chosen = list(dict.fromkeys(tuple(k) for k in chosen))
    corner = spice.corner(corner_name)
    ref = reference(corner)
    cache = folder / "points" / corner.name
    cache.mkdir(parents=True, exist_ok=True)
    started = time.time()

    areas = cmc_grid.write(chosen, folder, progress=False, parasitics=EXTRACTION)
    names = list(areas)
    points_of = dict(zip(names, chosen))
    say(f"{len(chosen)} points written, extracting on {jobs} cores")
    extract(names, folder, jobs)
    found = {}
    walk = pattern.eulerian()
    for name in names:
        netlist = folder / "extracted" / f"{name}.spice"
        with spice.errors_as(SweepError):
            read = spice.extraction_of(spice.read_netlist(netlist, name), EXTRACTION)
        point = Point(name, netlist, tuple(read.ports))
        found[name] = (point, digest(point, corner, ref, step))
    records = {name: cached(cache / f"{name}.json", wanted, walk) for name, (_, wanted) in found.items()}
    stale = [name for name in names if records[name] is None and (cache / f"{name}.json").is_file()]
    remaining = [name for name in names if records[name] is None]
    say(f"{len(chosen)} points extracted in {time.time() - started:.0f} s: {len(names) - len(remaining)} cached, "
        f"{len(stale)} stale and {len(remaining) - len(stale)} new to simulate on {jobs} cores")
    # the largest points first, so that no large deck starts last
    remaining.sort(key=lambda name: -sum(points_of[name]))
    batches = [[found[name][0] for name in remaining[index:index + PER_DECK]]
               for index in range(0, len(remaining), PER_DECK)]

    done, decks = 0, []
    simulating = time.time()
    lock = threading.Lock()

    def one(numbered):
        nonlocal done
        number, batch = numbered
        usage = {}
        measured = simulate(batch, corner, folder / "runs" / corner.name / f"batch{number}", usage, step)
        for cell, measures_of in measured.items():
            record = {"digest": found[cell][1], "measures": measures_of, "deck_seconds": usage["seconds"],
                      "deck_memory": usage["memory"]}
            store(record, cache / f"{cell}.json")
            records[cell] = record
        with lock:
            decks.append(usage | {"points": len(batch)})
            done += len(batch)
            say(f"{done} of {len(remaining)} points simulated, {time.time() - started:.0f} s")

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        for future in [pool.submit(one, numbered) for numbered in enumerate(batches)]:
            future.result()
    finally:
        # a failed deck or Ctrl-C leaves the points still queued unstarted; the records written so far stay valid
        pool.shutdown(wait=True, cancel_futures=True)
    if decks:
        say(f"{len(remaining)} points in {len(decks)} decks on {jobs} cores: {time.time() - started:.0f} s in all, "
            f"{time.time() - simulating:.0f} s of simulation, {sum(deck['seconds'] for deck in decks) / done:.1f} s "
            f"of one core a point, largest deck memory {max(deck['memory'] for deck in decks) / 1e6:.0f} MB")

    results, problems = {}, []
    for name in names:
        try:
            results[points_of[name]] = evaluate(records[name]["measures"], name, corner, step)
        except SweepError as error:
            problems.append(str(error))
    if problems:
        raise SweepError(f"{len(problems)} of {len(names)} points have no figures: " + "; ".join(problems[:4])
                         + ("; and others" if len(problems) > 4 else ""))
    rows = table_rows(results, {points_of[name]: area for name, area in areas.items()}, ref.delay, ref.energy)
    return rows, ref


def table_rows(results, areas, d_ref, e_ref):
    """Rows of the points table in K order: d and ring_d over D_ref, e over E_ref, raw figures in ps, fJ and nW."""
    rows = []
    for k, result in sorted(results.items()):
        rows.append(points.Point(k=k, area=areas[k], d=result["delay"] / d_ref, e=result["energy"] / e_ref,
                                 ring_d=result["ring_delay"] / d_ref, delay=result["delay"] * PS,
                                 energy=result["energy"] * FJ, ring_delay=result["ring_delay"] * PS,
                                 static_power=result["static"] * NW))
    return rows


def comparable(table, chosen, ref):
    """The committed table that chosen points are compared with, checked before anything is simulated."""
    found = points.read(table)
    if found.k_names != K_NAMES:
        raise SweepError(f"{table} has the K columns {', '.join(found.k_names)}, not {', '.join(K_NAMES)}")
    if table_reference(found) != ref.digest:
        raise SweepError(f"{table} was normalised to another reference than {ref.label}; make the table again")
    committed = {point.k for point in found.points}
    missing = [k for k in chosen if tuple(k) not in committed]
    if missing:
        raise SweepError(f"K = {tuple(missing[0])} is not in {table}")
    return found


def compare(found, table, agree=AGREE):
    """Differences of the points just simulated from the same points of a committed table."""
    committed = {point.k: point for point in points.read(table).points}
    problems = []
    for point in found:
        if point.k not in committed:
            problems.append(f"K = {point.k} is not in {table}")
            continue
        old, new = committed[point.k].area, point.area
        if abs(new - old) > AREA_AGREE:
            problems.append(f"K = {point.k}: the area is {new:.2f} um2, the table has {old:.2f} um2")
        for name in ("d", "e", "ring_d"):
            old, new = getattr(committed[point.k], name), getattr(point, name)
            if abs(new - old) > agree * abs(old):
                problems.append(f"K = {point.k}: {name} is {new:.4g}, the table has {old:.4g}")
    return problems


def writable(path):
    """The table to write, checked before anything is simulated. It is opened for append, or created and removed,
    so a path that the system refuses fails here rather than after the sweep, and a table already there is kept."""
    if not str(path):
        raise SweepError("--out is empty; give the path of the points table")
    path = pathlib.Path(path)
    if path.is_dir():
        raise SweepError(f"--out {path} is a folder")
    if not path.parent.is_dir():
        raise SweepError(f"--out {path}: the folder {path.parent} does not exist")
    existed = path.exists()
    try:
        with open(path, "a"):
            pass
    except OSError as error:
        raise SweepError(f"--out {path} cannot be written ({error.strerror})") from None
    if not existed:
        path.unlink()
    return path


def distinct(out, table):
    """--out and --compare must name two files, or the table would be overwritten and then agree with itself."""
    if not out or not table:
        return
    if pathlib.Path(out).resolve() == pathlib.Path(table).resolve() or (
            os.path.exists(out) and os.path.exists(table) and os.path.samefile(out, table)):
        raise SweepError(f"--out {out} is the table given to --compare, which it would overwrite")


def usable_folder(text):
    """The sweep's folder, which must be a folder already or a path that can become one."""
    if not str(text):
        raise SweepError("--folder is empty; give the folder of the sweep's layouts, netlists and cache")
    folder = pathlib.Path(text)
    if folder.exists() and not folder.is_dir():
        raise SweepError(f"--folder {folder} is a file, not a folder")
    above = folder if folder.exists() else next(parent for parent in folder.absolute().parents if parent.exists())
    if not above.is_dir():
        raise SweepError(f"--folder {folder} lies under the file {above}")
    if not os.access(above, os.W_OK | os.X_OK):
        raise SweepError(f"--folder {folder}: {above} is not writable")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.sweep", description="EEC sweep of the mirror adder")
    parser.add_argument("--points", nargs="+", type=cmc_grid.parse_point, help="K_C1,K_C2 pairs; every grid point if left out")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=int, help="decks at a time; the cores that the process may use if left out")
    parser.add_argument("--out", help="points table to write")
    parser.add_argument("--compare", help="committed table that the points must agree with")
    parser.add_argument("--folder", default=FOLDER,
                        help="folder of the points' layouts, extracted netlists, decks and cache")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        sys.exit(f"sweep: --jobs must be 1 or more, not {args.jobs}")
    chosen = args.points or cmc_grid.grid()
    try:
        for k_c1, k_c2 in chosen:
            abr_fa_cmc.check_k("K_C1", k_c1), abr_fa_cmc.check_k("K_C2", k_c2)
        corner = spice.corner(args.corner)
        ref = reference(corner)
        folder = usable_folder(args.folder)
        distinct(args.out, args.compare)
        if args.out is not None:
            writable(args.out)
        if args.compare is not None:
            if not args.compare:
                raise SweepError("--compare is empty; give the path of the committed table")
            comparable(args.compare, chosen, ref)
        found, ref = run(chosen, corner.name, args.jobs, folder)
        if args.out is not None:
            command = "python -m abrisk.sweep" + (" --points " + " ".join(f"{a:g},{b:g}" for a, b in args.points)
                                                  if args.points else "") + f" --corner {args.corner} --out {args.out}"
            points.write(args.out, K_NAMES, found, f"{command}; {ref.label}")
            say(f"wrote {args.out}")
        if args.compare is not None:
            problems = compare(found, args.compare)
            if problems:
                sys.exit("sweep: " + "; ".join(problems))
            say(f"{len(found)} points agree with {args.compare} within {AGREE:.0%}, and their areas within "
                f"{AREA_AGREE:g} um2")
    except (SweepError, spice.SpiceError, points.PointsError, abr_fa_cmc.TechError) as error:
        sys.exit(f"sweep: {error}")
    except KeyboardInterrupt:
        print(f"sweep: stopped; the points simulated so far stay cached in {args.folder}", file=sys.stderr)
        sys.exit(130)


if __name__ == "__main__":
    main()
