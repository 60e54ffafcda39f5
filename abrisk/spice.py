import contextlib
import functools
import math
import os
import pathlib
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "abr.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
# netlists of the resistive extraction, by signoff/resistive.toml; EXTRACTED holds signoff's capacitance-only default
EXTRACTED_RC = ROOT / "build" / "extracted_rc"
EXTRACTIONS = ("c", "rc")
# the make target that writes the netlists of each extraction
TARGETS = {"c": "make extract", "rc": "make extract-rc"}
KITS = {"sky130": "sky130A"}
MODELS = "libs.tech/combined/sky130.lib.spice"
OPTIONS = "method=gear reltol=1e-4"
# ngspice processes at a time for a bench
SIMULATIONS = 2

FATAL = re.compile(r"\b(error|fatal|failed|aborted|singular|timestep too small|no such)\b", re.I)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpfa])?$", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: pathlib.Path


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str
    settings: dict


@dataclass(frozen=True)
class Netlist:
    path: pathlib.Path
    cell: str
    ports: tuple
    internal: tuple
    devices: tuple = ()
    # (name, nodes, value) of each capacitor and resistor
    capacitors: tuple = ()
    resistors: tuple = ()


@contextlib.contextmanager
def errors_as(kind):
    """Raise errors of the layer as kind, a subclass of SpiceError, with the same message."""
    try:
        yield
    except SpiceError as error:
        if isinstance(error, kind):
            raise
        raise kind(str(error)) from None


def number(text):
    """A SPICE number, with its scale suffix."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    suffix = found.group(3)
    return float(text[:found.start(3)] if suffix else text) * SCALES.get((suffix or "").lower(), 1)


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models(kit="sky130"):
    if kit not in KITS:
        raise SpiceError(f"kit '{kit}' has no PDK on this machine ({', '.join(KITS)} has)")
    path = pdk_root() / KITS[kit] / MODELS
    if not path.is_file():
        raise SpiceError(f"no device models at {path}")
    return path


@functools.cache
def sections(path):
    text = pathlib.Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M | re.I)}


def read_limits(limits=LIMITS):
    limits = pathlib.Path(limits)
    if not limits.is_file():
        raise SpiceError(f"no corner list at {limits}")
    try:
        return tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"cannot read {limits}: {error}") from None


def corner(name, limits=LIMITS):
    table = read_limits(limits)
    entries = {entry.get("name"): entry for entry in table.get("corner", [])}
    if name not in entries:
        raise SpiceError(f"unknown corner '{name}', {limits} lists {', '.join(map(str, entries)) or 'none'}")
    kit = table.get("kit")
    if kit not in KITS:
        raise SpiceError(f"kit '{kit}' of {limits} has no PDK on this machine ({', '.join(KITS)} has)")
    entry = entries[name]
    try:
        process, vdd, temp = str(entry["process"]), float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"corner '{name}' of {limits} lacks process, vdd or temp ({error})") from None
    path = models(kit)
    if process.lower() not in sections(path):
        raise SpiceError(f"{path} has no section '{process}' for corner '{name}'")
    return Corner(name, process, vdd, temp, path)


def extracted(cell, extraction="c"):
    if extraction not in EXTRACTIONS:
        raise SpiceError(f"extraction '{extraction}' is none of {', '.join(EXTRACTIONS)}")
    return (EXTRACTED if extraction == "c" else EXTRACTED_RC) / f"{cell}.spice"


def extraction_of(netlist, wanted):
    """The netlist, refused where its resistors do not match the extraction wanted: a capacitance-only netlist
    holds none, and a resistive one holds some."""
    if wanted not in EXTRACTIONS:
        raise SpiceError(f"extraction '{wanted}' is none of {', '.join(EXTRACTIONS)}")
    if wanted == "rc" and not netlist.resistors:
        raise SpiceError(f"{netlist.path}: {netlist.cell} has no resistor, so it is no resistive extraction; "
                         f"extract it with signoff/resistive.toml ('make extract-rc')")
    if wanted == "c" and netlist.resistors:
        raise SpiceError(f"{netlist.path}: {netlist.cell} has {len(netlist.resistors)} resistors, so it is no "
                         f"capacitance-only extraction")
    return netlist


def read_netlist(path, cell):
    """Ports, internal nodes, devices and parasitics of subckt cell in a netlist of signoff extract, after every line
    has been read."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"extracted netlist of {cell} is missing at {path}; "
                         f"run 'signoff extract signoff/abr.toml {cell}'")
    ports, ended, inside, nodes = None, False, False, {}
    devices, passives = [], {"c": [], "r": []}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{index}"
        text = line.strip()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 3:
                raise SpiceError(f"{where}: .subckt without ports")
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue

        if head[0] in "cr":
            if len(words) != 4:
                raise SpiceError(f"{where}: garbled line '{text}' (expected name, two nodes and a value)")
            try:
                value = number(words[3])
            except ValueError:
                raise SpiceError(f"{where}: cannot read value '{words[3]}'") from None
            terminals = words[1:3]
            element = (words[0], tuple(terminals), value)
        elif head[0] == "x":
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            settings = {}
            if first < 3 or any("=" not in word for word in words[first:]):
                raise SpiceError(f"{where}: garbled instance '{text}'")
            for setting in words[first:]:
                key, value = setting.split("=", 1)
                try:
                    settings[key.lower()] = number(value)
                except ValueError:
                    raise SpiceError(f"{where}: cannot read parameter '{setting}'") from None
            if not {"w", "l"} <= set(settings):
                raise SpiceError(f"{where}: cannot read device '{text}', which has no w and l")
            terminals = words[1:first - 1]
            element = Device(words[0], tuple(terminals), words[first - 1], settings)
        else:
            raise SpiceError(f"{where}: garbled line '{text}'")
        if inside:
            nodes.update(dict.fromkeys(terminals))
            if head[0] == "x":
                devices.append(element)
            else:
                passives[head[0]].append(element)

    if ports is None or not ended:
        raise SpiceError(f"{path} holds no complete .subckt {cell}")
    if not devices:
        raise SpiceError(f"{path}: {cell} has no devices")
    internal = tuple(node for node in nodes if node not in ports and node != "0")
    return Netlist(path, cell, tuple(ports), internal, tuple(devices), tuple(passives["c"]), tuple(passives["r"]))


def device_models(corner):
    """Lines that load the kit's continuous device models of the corner's section, as the kit's combined library
    does, without its legacy discrete models (RF devices, vpp caps, SONOS, SRAM and the rescap tables), which the
    extracted cells do not use and whose loading costs about 5 s a process. A device from those files in a
    netlist is then an unknown subcircuit, which ngspice reports as an error."""
    path = pathlib.Path(corner.models)
    lines, inside, found = [], False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == corner.process.lower():
            inside = found = True
            continue
        if inside and words[:1] and words[0].lower() == ".endl":
            inside = False
        if not inside or not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".param":
            lines.append(line.strip())
        elif head == ".include" and len(words) == 2:
            name = words[1].strip("\"'")
            if name.startswith("continuous/"):
                lines.append(f".include \"{path.parent / name}\"")
        else:
            raise SpiceError(f"{path}: cannot read line '{line.strip()}' of section {corner.process}")
    if not found:
        raise SpiceError(f"{path} has no section '{corner.process}'")
    if not any(line.startswith(".include") for line in lines):
        raise SpiceError(f"section {corner.process} of {path} includes no continuous models")
    return lines


def header(title, corner, includes, options=OPTIONS):
    """Title, models, netlists, temperature and options of a deck."""
    lines = [f"* {title}", f".lib \"{corner.models}\" {corner.process}"]
    lines += [f".include \"{pathlib.Path(path).resolve()}\"" for path in includes]
    lines += [f".temp {corner.temp:g}", f".options {options}"]
    return lines


def control(lines):
    return ["", ".control", "set num_threads=1", *lines, "quit", ".endc", ".end", ""]


def parse(text, returncode, where, names=(), fatal=FATAL):
    """Values of the RESULT lines of an ngspice log, keyed by the words between RESULT and the value."""
    for line in text.splitlines():
        if fatal.search(line):
            raise SpiceError(f"ngspice failed for {where}: {line.strip()}")
    if returncode:
        raise SpiceError(f"ngspice exited with {returncode} for {where}")

    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "RESULT":
            continue
        if len(words) < 3:
            raise SpiceError(f"cannot read '{line.strip()}' for {where}")
        name = " ".join(words[1:-1])
        if name in values:
            raise SpiceError(f"{name} is reported twice for {where}")
        try:
            values[name] = float(words[-1])
        except ValueError:
            raise SpiceError(f"cannot read '{line.strip()}' for {where}") from None
        if not math.isfinite(values[name]):
            raise SpiceError(f"{name} is {words[-1]} for {where}")

    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"no value of {', '.join(missing)} for {where}")
    return values


def run(deck, names=(), where=None, fatal=FATAL, timeout=None, usage=None):
    """Runs ngspice on one thread, writes its log beside the deck and returns the RESULT values. A dict given as
    usage receives the process's largest resident memory in bytes under 'memory'."""
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    log.unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    stopped = threading.Event()
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                       stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None

        def stop():
            stopped.set()
            process.kill()

        timer = threading.Timer(timeout, stop) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, resources = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if stopped.is_set():
        with open(log, "a") as output:
            output.write(f"ngspice stopped after {timeout} s\n")
        raise SpiceError(f"ngspice did not finish within {timeout} s for {deck}")
    if usage is not None:
        # ru_maxrss is in kilobytes on Linux
        usage["memory"] = resources.ru_maxrss * 1024
    return parse(log.read_text(), process.returncode, where or log, names, fatal)
