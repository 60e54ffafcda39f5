import argparse
import math
import pathlib
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial

from scipy.optimize import brentq

from . import spice
from .spice import LIMITS, ROOT

LIBRARY = ROOT / "signoff" / "abr.toml"
RUNS = ROOT / "build" / "fo4"
CELLS = ("abr_inv_1", "sky130_fd_sc_hd__inv_1")
INPUT = "A"
GROUNDS = ("VGND", "VNB")
SUPPLIES = ("VPB", "VPWR")
# output port names of the kit, and whether each inverts
OUTPUTS = {"Y": True, "X": False}

FANOUT = 4
# gate drives of the alpha-power fit, as fractions of VDD
DRIVES = (1.0, 0.8, 0.6)
AC_FREQUENCY = 1e9

# stimulus (s)
FIRST_EDGE = 0.5e-9
HALF_PERIOD = 4e-9
RAMP = 100e-12
MAX_STEP = 2e-12
SETTLED = 0.01

# report units
PS, FF, FJ, UA = 1e12, 1e15, 1e15, 1e6

# report rows, and whether each needs the estimate of a single-stage cell
FIGURES = [
    ("C_self (fF)", True, lambda r: f"{r.estimate.c_self * FF:.3f}"),
    ("C_in, input rising (fF)", False, lambda r: f"{r.c_in_rise * FF:.3f}"),
    ("C_in, input falling (fF)", False, lambda r: f"{r.c_in_fall * FF:.3f}"),
    ("C_L, output rising (fF)", True, lambda r: f"{r.estimate.load_rise * FF:.3f}"),
    ("C_L, output falling (fF)", True, lambda r: f"{r.estimate.load_fall * FF:.3f}"),
    ("I_on nMOS (uA)", True, lambda r: f"{r.estimate.i_on_n * UA:.1f}"),
    ("I_on pMOS (uA)", True, lambda r: f"{r.estimate.i_on_p * UA:.1f}"),
    ("v_T, alpha nMOS", True, lambda r: f"{r.estimate.vt_n:.3f}, {r.estimate.alpha_n:.2f}"),
    ("v_T, alpha pMOS", True, lambda r: f"{r.estimate.vt_p:.3f}, {r.estimate.alpha_p:.2f}"),
    ("RC estimate rise, fall (ps)", True, lambda r: f"{r.estimate.rc_rise * PS:.1f}, {r.estimate.rc_fall * PS:.1f}"),
    ("Slope estimate rise, fall (ps)", True,
     lambda r: f"{r.estimate.slope_rise * PS:.1f}, {r.estimate.slope_fall * PS:.1f}"),
    ("Slope estimate mean (ps)", True, lambda r: f"{r.estimate.slope * PS:.1f}"),
    ("Mean delay over RC estimate", True, lambda r: f"{r.mean / r.estimate.rc:.2f}"),
    ("Mean delay over slope estimate", True, lambda r: f"{r.mean / r.estimate.slope:.2f}"),
    ("Supply energy (fJ)", False, lambda r: f"{r.energy_supply * FJ:.2f}"),
    ("Input energy (fJ)", False, lambda r: f"{r.energy_input * FJ:.3f}"),
    ("Ground energy (fJ)", False, lambda r: f"{r.energy_ground * FJ:.3f}"),
    ("C_L VDD^2 / 2 (fJ)", True, lambda r: f"{r.estimate.load_energy * FJ:.2f}"),
    ("Energy over C_L VDD^2 / 2", True, lambda r: f"{r.energy / r.estimate.load_energy:.2f}"),
]


class Fo4Error(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Estimate:
    c_self: float
    c_in_rise: float
    c_in_fall: float
    i_on_n: float
    i_on_p: float
    vt_n: float
    alpha_n: float
    vt_p: float
    alpha_p: float
    vdd: float

    @property
    def load_rise(self):
        return self.c_self + FANOUT * self.c_in_rise

    @property
    def load_fall(self):
        return self.c_self + FANOUT * self.c_in_fall

    @property
    def rc_rise(self):
        return self.load_rise * self.vdd / (2 * self.i_on_p)

    @property
    def rc_fall(self):
        return self.load_fall * self.vdd / (2 * self.i_on_n)

    @property
    def rc(self):
        return (self.rc_rise + self.rc_fall) / 2

    @property
    def slope_rise(self):
        ramp = self.load_fall * self.vdd / self.i_on_n
        return self.rc_rise + slope_factor(self.vt_p, self.alpha_p) * ramp

    @property
    def slope_fall(self):
        ramp = self.load_rise * self.vdd / self.i_on_p
        return self.rc_fall + slope_factor(self.vt_n, self.alpha_n) * ramp

    @property
    def slope(self):
        return (self.slope_rise + self.slope_fall) / 2

    @property
    def load_energy(self):
        return (self.load_rise + self.load_fall) / 2 * self.vdd ** 2 / 2


@dataclass(frozen=True)
class Result:
    cell: str
    corner: spice.Corner
    rise: float
    fall: float
    energy: float
    energy_supply: float
    energy_ground: float
    energy_input: float
    estimate: Estimate | None
    folder: pathlib.Path
    inverting: bool
    c_in_rise: float
    c_in_fall: float
    values: dict
    extraction: str = "c"

    @property
    def mean(self):
        return (self.rise + self.fall) / 2

    @property
    def c_in(self):
        return (self.c_in_rise + self.c_in_fall) / 2


def corner(name, limits=LIMITS):
    with spice.errors_as(Fo4Error):
        return spice.corner(name, limits)


def read_ports(path, cell, extraction=None):
    with spice.errors_as(Fo4Error):
        netlist = spice.read_netlist(path, cell)
        if extraction:
            spice.extraction_of(netlist, extraction)
    ports = netlist.ports
    outputs = [port for port in ports if port in OUTPUTS]
    if len(outputs) != 1 or sorted(ports) != sorted([INPUT, *GROUNDS, *SUPPLIES, *outputs]):
        raise Fo4Error(f"{path}: ports of {cell} are {' '.join(ports)}, expected {INPUT}, "
                       f"{', '.join(GROUNDS + SUPPLIES)} and one output, {' or '.join(OUTPUTS)}")
    return ports


def read_netlist(path, cell):
    read_ports(path, cell)
    return pathlib.Path(path)


def inverts(ports):
    return next(OUTPUTS[port] for port in ports if port in OUTPUTS)


def instance(cell, ports, name, a, y, supply="vdd", ground="0"):
    nodes = {INPUT: a} | dict.fromkeys(GROUNDS, ground) | dict.fromkeys(SUPPLIES, supply)
    return f"x{name} " + " ".join(nodes.get(port, y) for port in ports) + f" {cell}"


def write_deck(cell, corner, netlist, folder, ports):
    place = partial(instance, cell, ports)
    inverting = inverts(ports)
    vdd = corner.vdd
    half = vdd / 2
    start = FIRST_EDGE / 2
    middle = FIRST_EDGE + HALF_PERIOD
    stop = FIRST_EDGE + 2 * HALF_PERIOD
    pulse = f"pulse(0 {vdd} {FIRST_EDGE:g} {RAMP:g} {RAMP:g} {HALF_PERIOD - RAMP:g} {4 * HALF_PERIOD:g})"
    lines = spice.header(f"fo4 bench of {cell} at {corner.name}", corner, [netlist]) + [
        f"vdd vdd 0 {vdd}",
        "",
        "* driver, with three side loads so that its edge is an fo4 edge",
        f"vin in 0 {pulse}",
        place("driver", "in", "drive"),
    ]
    for k in range(1, FANOUT):
        lines += [place(f"side{k}", "drive", f"side{k}"), place(f"sidenext{k}", f"side{k}", f"sidenext{k}")]

    lines += [
        "",
        "* device under test on its own supply, input current through vsense",
        f"vdut vdd_dut 0 {vdd}",
        "vgnd_dut gnd_dut 0 0",
        "vsense drive a 0",
        place("dut", "a", "y", "vdd_dut", "gnd_dut"),
        "",
        "* fo4 load, each load output drives one more copy so that the load inputs carry the miller charge of a gate in a chain",
    ]
    for k in range(1, FANOUT + 1):
        lines += [place(f"load{k}", "y", f"load{k}"), place(f"next{k}", f"load{k}", f"next{k}")]

    lines += ["", "* input charge over the swing", f"vpin pin 0 {pulse}",
              place("pin", "pin", "pout"), place("pnext", "pout", "pnext")]
    if inverting:
        lines += ["", "* estimate: drive current at three gate drives, output held at the far rail"]
        for drive in DRIVES:
            tag = round(drive * 100)
            lines += [f"vgn{tag} gn{tag} 0 {drive * vdd:g}", f"vdn{tag} dn{tag} 0 {vdd}",
                      place(f"onn{tag}", f"gn{tag}", f"dn{tag}"),
                      f"vgp{tag} gp{tag} 0 {(1 - drive) * vdd:g}", f"vdp{tag} dp{tag} 0 0",
                      place(f"onp{tag}", f"gp{tag}", f"dp{tag}")]
        lines += ["", "* estimate: output capacitance at each rail, input held",
                  "vylow ylow 0 dc 0 ac 1", f"valow alow 0 {vdd}", place("low", "alow", "ylow"),
                  f"vyhigh yhigh 0 dc {vdd} ac 1", "vahigh ahigh 0 0", place("high", "ahigh", "yhigh")]

    # the transient has a fixed stop time and largest step, which bounds its time points
    control = [
        f"tran {MAX_STEP / 2:g} {stop:g} 0 {MAX_STEP:g}",
        "let p_supply = -v(vdd_dut)*i(vdut)",
        "let p_ground = -v(gnd_dut)*i(vgnd_dut)",
        "let p_input = v(a)*i(vsense)",
        "let i_pin = -i(vpin)",
    ]
    # rise and fall name the output edge
    early, late = ("fall", "rise") if inverting else ("rise", "fall")
    measures = {
        "delay_rise": f"trig v(a) val={half:g} {early}=1 targ v(y) val={half:g} rise=1",
        "delay_fall": f"trig v(a) val={half:g} {late}=1 targ v(y) val={half:g} fall=1",
        "e_supply": f"integ p_supply from={start:g} to={stop:g}",
        "e_ground": f"integ p_ground from={start:g} to={stop:g}",
        "e_input": f"integ p_input from={start:g} to={stop:g}",
        "y_start": f"find v(y) at={start:g}",
        "y_middle": f"find v(y) at={middle:g}",
        "y_stop": f"find v(y) at={stop:g}",
        "a_start": f"find v(a) at={start:g}",
        "a_middle": f"find v(a) at={middle:g}",
        "q_pin_rise": f"integ i_pin from={start:g} to={middle:g}",
        "q_pin_fall": f"integ i_pin from={middle:g} to={stop:g}",
        "pout_middle": f"find v(pout) at={middle:g}",
        "pout_stop": f"find v(pout) at={stop:g}",
    }
    for name, text in measures.items():
        control += [f"meas tran {name} {text}", f"echo RESULT {name} $&{name}"]

    if inverting:
        control.append("op")
        for drive in DRIVES:
            tag = round(drive * 100)
            control += [f"let i_n{tag} = -i(vdn{tag})", f"echo RESULT i_n{tag} $&i_n{tag}",
                        f"let i_p{tag} = i(vdp{tag})", f"echo RESULT i_p{tag} $&i_p{tag}"]

        control += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"let c_low = imag(-i(vylow))/(2*pi*{AC_FREQUENCY:g})", "echo RESULT c_low $&c_low",
                    f"let c_high = imag(-i(vyhigh))/(2*pi*{AC_FREQUENCY:g})", "echo RESULT c_high $&c_high"]

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "fo4.sp"
    deck.write_text("\n".join(lines + spice.control(control)))
    return deck


def expected_names(inverting=True):
    names = ["delay_rise", "delay_fall", "e_supply", "e_ground", "e_input", "y_start", "y_middle", "y_stop",
             "a_start", "a_middle", "q_pin_rise", "q_pin_fall", "pout_middle", "pout_stop"]
    if inverting:
        names += ["c_low", "c_high"]
        for drive in DRIVES:
            names += [f"i_n{round(drive * 100)}", f"i_p{round(drive * 100)}"]
    return names


def parse_output(text, returncode, where, names=None):
    with spice.errors_as(Fo4Error):
        return spice.parse(text, returncode, where, names or expected_names())


def run_deck(deck, names=None):
    with spice.errors_as(Fo4Error):
        return spice.run(deck, names or expected_names())


def alpha_power(currents, drives=DRIVES):
    """Threshold (fraction of VDD) and exponent of I = k (drive - vt)^alpha through three points."""
    if any(current <= 0 for current in currents) or not currents[0] > currents[1] > currents[2]:
        raise Fo4Error(f"drive currents {currents} do not grow with the gate drive")
    target = math.log(currents[0] / currents[1]) / math.log(currents[0] / currents[2])

    def mismatch(vt):
        top = drives[0] - vt
        return math.log(top / (drives[1] - vt)) / math.log(top / (drives[2] - vt)) - target

    low, high = -drives[2], drives[2] * (1 - 1e-9)
    if mismatch(low) * mismatch(high) > 0:
        raise Fo4Error(f"no alpha-power fit through drive currents {currents}")
    vt = brentq(mismatch, low, high, xtol=1e-9)
    alpha = math.log(currents[0] / currents[1]) / math.log((drives[0] - vt) / (drives[1] - vt))
    return vt, alpha


def slope_factor(vt, alpha):
    """Share of the input ramp added to the RC delay (Sakurai and Newton, IEEE JSSC 25(2), 1990)."""
    return 0.5 - (1 - vt) / (1 + alpha)


def settled(values, corner, where, inverting=True):
    vdd = corner.vdd
    # the driver has the sense of the cell, so the input of an inverter starts high
    first = vdd if inverting else 0
    levels = (("a_start", first), ("a_middle", vdd - first), ("y_start", 0), ("y_middle", vdd), ("y_stop", 0),
              ("pout_middle", vdd - first), ("pout_stop", first))
    for name, rail in levels:
        if abs(values[name] - rail) > SETTLED * vdd:
            raise Fo4Error(f"{name} is {values[name]:.4g} V, not settled at {rail:g} V, for {where}")


def simulate(cell, corner_name, netlist=None, folder=None, limits=LIMITS, extraction="c"):
    chosen = corner(corner_name, limits)
    with spice.errors_as(Fo4Error):
        netlist = pathlib.Path(netlist or spice.extracted(cell, extraction))
    ports = read_ports(netlist, cell, extraction)
    inverting = inverts(ports)
    folder = pathlib.Path(folder or RUNS / f"{cell}_{chosen.name}_{extraction}")
    deck = write_deck(cell, chosen, netlist, folder, ports)
    values = run_deck(deck, expected_names(inverting))
    settled(values, chosen, deck.with_suffix(".log"), inverting)

    vdd = chosen.vdd
    c_in_rise = values["q_pin_rise"] / vdd
    c_in_fall = -values["q_pin_fall"] / vdd
    capacitances = {"c_in_rise": c_in_rise, "c_in_fall": c_in_fall}
    estimate = None
    if inverting:
        vt_n, alpha_n = alpha_power([values[f"i_n{round(drive * 100)}"] for drive in DRIVES])
        vt_p, alpha_p = alpha_power([values[f"i_p{round(drive * 100)}"] for drive in DRIVES])
        estimate = Estimate(
            c_self=(values["c_low"] + values["c_high"]) / 2, c_in_rise=c_in_rise, c_in_fall=c_in_fall,
            i_on_n=values["i_n100"], i_on_p=values["i_p100"],
            vt_n=vt_n, alpha_n=alpha_n, vt_p=vt_p, alpha_p=alpha_p, vdd=vdd)
        capacitances["c_self"] = estimate.c_self
    for name, value in capacitances.items():
        if value <= 0:
            raise Fo4Error(f"{name} is {value:.4g} F for {cell} at {chosen.name}")

    energy = (values["e_supply"] + values["e_ground"] + values["e_input"]) / 2
    if values["delay_rise"] <= 0 or values["delay_fall"] <= 0 or energy <= 0:
        raise Fo4Error(f"non-positive delay or energy for {cell} at {chosen.name}: {values}")
    return Result(cell, chosen, values["delay_rise"], values["delay_fall"], energy, values["e_supply"],
                  values["e_ground"], values["e_input"], estimate, folder, inverting, c_in_rise, c_in_fall, values,
                  extraction)


def report(results, command):
    chosen = results[0].corner
    lines = [
        first_line(command, results),
        "",
        "FO4 delay and switching energy of the extracted inverters. An ideal ramp of "
        f"{RAMP * PS:g} ps drives a copy of the cell, which drives the device under test and three side loads. "
        "The device under test drives four copies. Each side load and each of the four loads drives one more copy. "
        "Delays run from 50 % of the input to 50 % of the output. "
        "The switching energy is the energy into VPWR, VPB, VGND, VNB and A of the device under test over one input "
        f"fall and rise ({FIRST_EDGE / 2 * 1e9:g} ns to {(FIRST_EDGE + 2 * HALF_PERIOD) * 1e9:g} ns, leakage "
        "included), divided by two.",
        "",
        "| Cell | Rise (ps) | Fall (ps) | Mean (ps) | Energy (fJ) | RC estimate (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(f"| {result.cell} | {result.rise * PS:.1f} | {result.fall * PS:.1f} | {result.mean * PS:.1f} "
                     f"| {result.energy * FJ:.2f} | {result.estimate.rc * PS:.1f} |")

    lines += [
        "",
        "## Estimates",
        "",
        "The RC estimate is C_L VDD / (2 I_on) for each edge, averaged over rise and fall. C_L is the output "
        "capacitance of the cell plus four times the input capacitance. The output capacitance is the small-signal "
        f"value at {AC_FREQUENCY / 1e9:g} GHz with the input held, averaged over the output at either rail. The input "
        "capacitance is the charge that one input draws over its swing, divided by VDD, with its output driving one "
        "copy. I_on is the current of the extracted cell at VGS = VDS = VDD from a DC operating point.",
        "",
        "The slope estimate adds the input-ramp term of Sakurai and Newton (IEEE JSSC 25(2), 1990), "
        "(1/2 - (1 - v_T) / (1 + alpha)) t_T, to each edge. The input ramp t_T is C_L VDD / I_on of the driver's "
        "opposite edge, and v_T (in units of VDD) and alpha are fitted through the currents at 100, 80 and 60 % gate "
        "drive. The RC estimate leaves out the input ramp and falls well short of the simulated delay. "
        "tests/test_fo4.py holds both estimates to 35 % of the simulated delay of abr_inv_1 and lists the RC "
        "estimate as a miss.",
        "",
        "The energy is compared with C_L VDD^2 / 2 of the mean C_L, which leaves out short-circuit current and the "
        "input coupling. The supply, input and ground energies are taken over the whole cycle. VGND and VNB sit at "
        "0 V, so their term is zero.",
        "",
    ]
    lines += figure_table(results, [(label, value) for label, _, value in FIGURES])
    return "\n".join(lines) + "\n"


def first_line(command, results):
    """The line that names the command, the corner and the extraction of a report's results, which must share them."""
    chosen = results[0].corner
    extractions = sorted({result.extraction for result in results})
    if len(extractions) != 1:
        raise Fo4Error(f"the results mix the extractions {' and '.join(extractions)}, so they cannot share a table")
    return (f"Generated by `{command}` at corner {chosen.name} ({chosen.process} models, {chosen.vdd:.2f} V, "
            f"{chosen.temp:g} C) on the {extractions[0]} extraction.")


def figure_table(results, rows):
    lines = ["| Figure | " + " | ".join(result.cell for result in results) + " |", "|---|" + "---|" * len(results)]
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(value(result) for result in results) + " |")
    return lines


def pair_report(compared, results, command):
    chosen = next(iter(results.values())).corner
    ordered = [results[cell] for pair in compared for cell in pair]
    inverters = [result for result in ordered if result.inverting]
    buffers = [result for result in ordered if not result.inverting]
    lines = [
        first_line(command, ordered),
        "",
        "FO4 delay and switching energy of extracted library cells beside the kit cells of the same function and "
        f"drive. An ideal ramp of {RAMP * PS:g} ps drives a copy of the cell, which drives the device under test and "
        "three side loads. The device under test drives four copies of itself, and each side load and each of the "
        "four loads drives one more copy. The load is made of copies of the cell under test, so the library cell and "
        "the kit cell each see their own input capacitance (C_in in the table). Delays run from 50 % of the input to "
        "50 % of the output. The switching energy is the energy into VPWR, VPB, VGND, VNB and A of the device under "
        f"test over one rise and one fall of the input ({FIRST_EDGE / 2 * 1e9:g} ns to "
        f"{(FIRST_EDGE + 2 * HALF_PERIOD) * 1e9:g} ns, leakage included), divided by two.",
        "",
        "Rise and fall name the edge of the output. The output of an inverting cell (Y) rises when A falls. The "
        "output of a non-inverting cell (X) rises when A rises, and its driver and loads do not invert either.",
        "",
        "| Cell | Output | Rise (ps) | Fall (ps) | Mean (ps) | Energy (fJ) | C_in (fF) | RC estimate (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in ordered:
        output = "Y, inverting" if result.inverting else "X, non-inverting"
        rc = f"{result.estimate.rc * PS:.1f}" if result.estimate else "n/a"
        lines.append(f"| {result.cell} | {output} | {result.rise * PS:.1f} | {result.fall * PS:.1f} "
                     f"| {result.mean * PS:.1f} | {result.energy * FJ:.2f} | {result.c_in * FF:.3f} | {rc} |")
    lines += [
        "",
        "C_in is the charge that A draws over its swing, divided by VDD, with the output driving one copy, averaged "
        "over the input rising and falling.",
    ]
    if buffers:
        lines[-1] += (f" {' and '.join(result.cell for result in buffers)} {'has' if len(buffers) == 1 else 'have'} "
                      "no RC estimate, because the delay of a non-inverting cell spans two stages, the first of which "
                      "drives the gates of the output stage, and C_L VDD / (2 I_on) covers a single stage.")

    lines += ["", "## Library cell over kit cell", "", "| Pair | Mean delay | Energy | C_in |", "|---|---|---|---|"]
    for library_cell, kit_cell_name in compared:
        ours, theirs = results[library_cell], results[kit_cell_name]
        lines.append(f"| {library_cell} / {kit_cell_name} | {ours.mean / theirs.mean:.2f} "
                     f"| {ours.energy / theirs.energy:.2f} | {ours.c_in / theirs.c_in:.2f} |")

    lines += ["", "## Capacitance and energy", "",
              "The supply, input and ground energies are taken over the whole cycle. VGND and VNB sit at 0 V, so "
              "their term is zero.", ""]
    lines += figure_table(ordered, [(label, value) for label, estimated, value in FIGURES if not estimated])

    if inverters:
        lines += [
            "",
            "## Estimates",
            "",
            "The RC estimate is C_L VDD / (2 I_on) for each edge, averaged over rise and fall. C_L is the output "
            "capacitance of the cell plus four times C_in. The output capacitance is the small-signal value at "
            f"{AC_FREQUENCY / 1e9:g} GHz with the input held, averaged over the output at either rail. I_on is the "
            "current of the extracted cell at VGS = VDS = VDD from a DC operating point.",
            "",
            "The slope estimate adds the input-ramp term of Sakurai and Newton (IEEE JSSC 25(2), 1990), "
            "(1/2 - (1 - v_T) / (1 + alpha)) t_T, to each edge. The input ramp t_T is C_L VDD / I_on of the "
            "driver's opposite edge, and v_T (in units of VDD) and alpha are fitted through the currents at 100, 80 "
            "and 60 % gate drive. The energy is compared with C_L VDD^2 / 2 of the mean C_L, which leaves out "
            "short-circuit current and the input coupling.",
            "",
        ]
        lines += figure_table(inverters, [(label, value) for label, estimated, value in FIGURES if estimated])
    return "\n".join(lines) + "\n"


def library_cells(path=LIBRARY):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Fo4Error(f"cannot read the cell list of {path}: {error}") from None
    return table.get("library", {}).get("cells", [])


def kit_cell(name):
    kit, library = name.split("_", 1)[0], name.split("__", 1)[0]
    if kit not in spice.KITS:
        raise Fo4Error(f"kit '{kit}' of {name} has no PDK on this machine ({', '.join(spice.KITS)} has)")
    cells = spice.pdk_root() / spice.KITS[kit] / "libs.ref" / library / "spice" / f"{library}.spice"
    if not cells.is_file():
        raise Fo4Error(f"no cell library {library} for {name} at {cells}")
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", cells.read_text(), re.M | re.I):
        raise Fo4Error(f"{name} is not a cell of {library} ({cells})")


def pairs(texts, library=LIBRARY, extraction="c"):
    ours = library_cells(library)
    chosen = []
    for text in texts:
        cell, colon, kit = text.partition(":")
        if not (cell and colon and kit) or ":" in kit:
            raise Fo4Error(f"pair '{text}' is not LIBRARY_CELL:KIT_CELL")
        if cell not in ours:
            raise Fo4Error(f"pair '{text}': {cell} is not a cell of {library}")
        try:
            kit_cell(kit)
        except Fo4Error as error:
            raise Fo4Error(f"pair '{text}': {error}") from None
        with spice.errors_as(Fo4Error):
            netlists = spice.extracted(cell, extraction), spice.extracted(kit, extraction)
        if inverts(read_ports(netlists[0], cell)) != inverts(read_ports(netlists[1], kit)):
            raise Fo4Error(f"pair '{text}': one cell inverts and the other does not")
        chosen.append((cell, kit))
    return chosen


def say(text):
    # one write per line, so that lines of the two simulation threads do not interleave
    sys.stdout.write(f"fo4: {text}\n")
    sys.stdout.flush()


def measure(cell, chosen, extraction="c"):
    say(f"{cell} at {chosen.name} on the {extraction} extraction ...")
    began = time.monotonic()
    result = simulate(cell, chosen.name, extraction=extraction)
    summary = f"mean {result.mean * PS:.1f} ps, {result.energy * FJ:.2f} fJ, C_in {result.c_in * FF:.3f} fF"
    if result.estimate:
        summary += f", RC estimate {result.estimate.rc * PS:.1f} ps"
    say(f"{cell} at {chosen.name}: {summary}, {time.monotonic() - began:.1f} s")
    return result


def measure_all(cells, chosen, extraction="c"):
    with ThreadPoolExecutor(max_workers=spice.SIMULATIONS) as pool:
        return dict(zip(cells, pool.map(partial(measure, chosen=chosen, extraction=extraction), cells)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.fo4", description="FO4 delay and switching energy")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--pairs", nargs="+", metavar="LIBRARY_CELL:KIT_CELL",
                        help=f"compare these pairs instead of {' and '.join(CELLS)}")
    parser.add_argument("--extraction", choices=sorted(spice.EXTRACTIONS), default="rc",
                        help="netlists of signoff/resistive.toml (rc, the sweep's reference) or of signoff/abr.toml (c)")
    parser.add_argument("--out", help="report path, runs/fo4_PROCESS.txt or with --pairs runs/fo4_pairs_PROCESS.txt "
                                      "by default, with _c before .txt for the c extraction")
    args = parser.parse_args(argv)
    suffix = "" if args.extraction == "rc" else f"_{args.extraction}"
    try:
        chosen = corner(args.corner)
        if args.pairs:
            compared = pairs(args.pairs, extraction=args.extraction)
            cells = list(dict.fromkeys(cell for pair in compared for cell in pair))
            out = pathlib.Path(args.out or ROOT / "runs" / f"fo4_pairs_{chosen.process}{suffix}.txt")
        else:
            cells = list(CELLS)
            out = pathlib.Path(args.out or ROOT / "runs" / f"fo4_{chosen.process}{suffix}.txt")
        results = measure_all(cells, chosen, args.extraction)
    except spice.SpiceError as error:
        sys.exit(f"fo4: {error}")
    command = f"python -m abrisk.fo4 --corner {chosen.name} --extraction {args.extraction}"
    if args.pairs:
        command += " --pairs " + " ".join(args.pairs)
    if args.out:
        command += f" --out {args.out}"
    if args.pairs:
        text = pair_report(compared, results, command)
    else:
        text = report([results[cell] for cell in cells], command)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    say(f"wrote {out}")


if __name__ == "__main__":
    main()
