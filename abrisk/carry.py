import argparse
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from functools import partial

from . import spice
from .fo4 import Fo4Error
from .spice import LIMITS, ROOT

RUNS = ROOT / "build" / "carry"
RESISTIVE = ROOT / "build" / "extracted_rc"
# how each extraction is made where its netlist is missing
EXTRACT = {"c": "signoff extract signoff/abr.toml {cell}", "rc": "make extract-rc"}
NAMES = {"c": "capacitance only, build/extracted", "rc": "with the resistance of the wiring, build/extracted_rc"}
CELLS = ("abr_fa_cmc_1", "sky130_fd_sc_hd__fa_1")
INPUTS = ("A", "B", "CIN")
GROUNDS = ("VGND", "VNB")
SUPPLIES = ("VPB", "VPWR")
# carry and sum port names, and whether each inverts
CARRIES = {"COUT_N": True, "COUT": False}
SUMS = {"SUM_N": True, "SUM": False}
COPIES = ("driver", "dut", "load")

# stimulus (s)
FIRST_EDGE = 0.5e-9
HALF_PERIOD = 4e-9
RAMP = 100e-12
MAX_STEP = 2e-12
SETTLED = 0.01

# charge deck (s)
HOLD = 20e-12
STEP = 1e-12
SPAN = 60e-12
CHARGE_STEP = 0.05e-12

# largest relative gap between the energy and C_sw VDD^2 / 2 that the tests accept
BOUND = 0.25
# report units
PS, FF, FJ, FC = 1e12, 1e15, 1e15, 1e15


# failures of the carry bench are still caught as Fo4Error by its callers and tests
class CarryError(Fo4Error):
    pass


class Netlist(spice.Netlist):
    @property
    def carry(self):
        return next(port for port in self.ports if port in CARRIES)

    @property
    def sum(self):
        return next(port for port in self.ports if port in SUMS)

    @property
    def inverting(self):
        return CARRIES[self.carry]

    @property
    def extraction(self):
        return "rc" if self.resistors else "c"


@dataclass(frozen=True)
class Result:
    cell: str
    corner: spice.Corner
    extraction: str
    carry: str
    inverting: bool
    rise: float
    fall: float
    energy_supply: float
    energy_ground: float
    energy_input: float
    charge_supply: float
    charge_carry: float
    charge_inside: float
    folder: pathlib.Path
    values: dict
    charges: dict

    @property
    def mean(self):
        return (self.rise + self.fall) / 2

    @property
    def energy(self):
        return (self.energy_supply + self.energy_ground + self.energy_input) / 2

    @property
    def switched(self):
        return (self.charge_carry + self.charge_inside) / self.corner.vdd

    @property
    def estimate(self):
        return self.switched * self.corner.vdd ** 2 / 2


def known(extraction):
    if extraction not in EXTRACT:
        raise CarryError(f"unknown extraction '{extraction}', expected {' or '.join(EXTRACT)}")
    return extraction


def extracted(cell, extraction="c"):
    base = spice.EXTRACTED if known(extraction) == "c" else RESISTIVE
    return base / f"{cell}.spice"


def read_netlist(path, cell, extraction=None):
    """The cell's netlist, refused where it is not of the extraction asked for."""
    path = pathlib.Path(path)
    if extraction and not path.is_file():
        raise CarryError(f"extracted netlist of {cell} is missing at {path}; run "
                         f"'{EXTRACT[known(extraction)].format(cell=cell)}'")
    with spice.errors_as(CarryError):
        found = spice.read_netlist(path, cell)
    ports = found.ports
    carries = [port for port in ports if port in CARRIES]
    sums = [port for port in ports if port in SUMS]
    if len(carries) != 1 or len(sums) != 1 or sorted(ports) != sorted([*INPUTS, *GROUNDS, *SUPPLIES, *carries, *sums]):
        raise CarryError(f"{path}: ports of {cell} are {' '.join(ports)}, expected "
                         f"{', '.join(INPUTS + GROUNDS + SUPPLIES)}, one carry output ({' or '.join(CARRIES)}) "
                         f"and one sum output ({' or '.join(SUMS)})")
    netlist = Netlist(**{field.name: getattr(found, field.name) for field in fields(found)})
    if extraction and netlist.extraction != extraction:
        held = f"{len(netlist.resistors)} resistors" if netlist.resistors else "no resistor"
        raise CarryError(f"{path}: {cell} has {held}, so it is not the {extraction} extraction that was asked for")
    return netlist


def nets(copy):
    """Deck nets of one copy in the ring, by port role."""
    cin = {"driver": "in", "dut": "cin", "load": "carry"}[copy]
    carry = {"driver": "drive", "dut": "carry", "load": "load_carry"}[copy]
    total = "sum" if copy == "dut" else f"{copy}_sum"
    return {"supply": f"vdd_{copy}", "ground": f"gnd_{copy}", "cin": cin, "carry": carry, "sum": total}


def instance(netlist, copy, probed=False):
    net = nets(copy)
    # a and b are tied through the copy's own supply nodes, so their currents count with its supplies
    nodes = ({"A": net["supply"], "B": net["ground"], "CIN": net["cin"], netlist.carry: net["carry"],
              netlist.sum: net["sum"]}
             | dict.fromkeys(GROUNDS, net["ground"]) | dict.fromkeys(SUPPLIES, net["supply"]))
    line = f"x{copy} " + " ".join(nodes[port] for port in netlist.ports)
    if probed:
        return line + "".join(f" {copy}_{node}" for node in netlist.internal) + f" {netlist.cell}_probed"
    return line + f" {netlist.cell}"


def probed_nodes(netlist):
    """Signal nets of the device under test and its load, with the vector that holds each in the bench."""
    nodes = {}
    for copy in ("dut", "load"):
        net = nets(copy)
        for role in ("cin", "carry", "sum"):
            nodes[net[role]] = f"v({net[role]})"
        for node in netlist.internal:
            if f"{copy}_{node}" in nodes:
                raise CarryError(f"internal node {node} of {netlist.cell} clashes with a net of the bench")
            nodes[f"{copy}_{node}"] = f"v(x{copy}.{node})"
    return nodes


def times():
    return {"start": FIRST_EDGE / 2, "middle": FIRST_EDGE + HALF_PERIOD, "stop": FIRST_EDGE + 2 * HALF_PERIOD}


def expected_names(netlist):
    names = ["cin_rise", "cin_fall", "carry_rise", "carry_fall", "e_supply", "e_ground", "e_input", "q_supply",
             "cin_start", "carry_start"]
    for node in probed_nodes(netlist):
        names += [f"{node}_middle", f"{node}_stop"]
    return names


def write_deck(netlist, corner, folder):
    vdd = corner.vdd
    half = vdd / 2
    moments = times()
    pulse = f"pulse(0 {vdd} {FIRST_EDGE:g} {RAMP:g} {RAMP:g} {HALF_PERIOD - RAMP:g} {4 * HALF_PERIOD:g})"
    lines = spice.header(f"carry bench of {netlist.cell} at {corner.name}", corner, [netlist.path])
    lines += ["", "* supplies of each copy"]
    for copy in COPIES:
        lines += [f"v{copy} vdd_{copy} 0 {vdd}", f"vgnd_{copy} gnd_{copy} 0 0"]

    lines += [
        "",
        "* ring stage, cin of the device under test through vsense",
        f"vin in 0 {pulse}",
        instance(netlist, "driver"),
        "vsense drive cin 0",
        instance(netlist, "dut"),
        instance(netlist, "load"),
    ]

    control = [
        f"tran {MAX_STEP / 2:g} {moments['stop']:g} 0 {MAX_STEP:g}",
        "let p_supply = -v(vdd_dut)*i(vdut)",
        "let p_ground = -v(gnd_dut)*i(vgnd_dut)",
        "let p_input = v(cin)*i(vsense)",
        "let i_supply = -i(vdut)",
    ]
    measures = {
        "cin_rise": f"when v(cin)={half:g} rise=1",
        "cin_fall": f"when v(cin)={half:g} fall=1",
        "carry_rise": f"when v(carry)={half:g} rise=1",
        "carry_fall": f"when v(carry)={half:g} fall=1",
        "e_supply": f"integ p_supply from={moments['start']:g} to={moments['stop']:g}",
        "e_ground": f"integ p_ground from={moments['start']:g} to={moments['stop']:g}",
        "e_input": f"integ p_input from={moments['start']:g} to={moments['stop']:g}",
        "q_supply": f"integ i_supply from={moments['start']:g} to={moments['stop']:g}",
        "cin_start": f"find v(cin) at={moments['start']:g}",
        "carry_start": f"find v(carry) at={moments['start']:g}",
    }
    for node, vector in probed_nodes(netlist).items():
        for moment in ("middle", "stop"):
            measures[f"{node}_{moment}"] = f"find {vector} at={moments[moment]:g}"
    for name, text in measures.items():
        control += [f"meas tran {name} {text}", f"echo RESULT {name} $&{name}"]

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "carry.sp"
    deck.write_text("\n".join(lines + spice.control(control)))
    return deck


def write_probed(netlist, folder):
    """Copy of the subcircuit with every internal node brought out as a port."""
    text = []
    inside = False
    for line in netlist.path.read_text().splitlines():
        words = line.split() or [""]
        if words[0].lower() == ".subckt" and words[1:2] == [netlist.cell]:
            inside = True
            text.append(f".subckt {netlist.cell}_probed {' '.join(netlist.ports + netlist.internal)}")
        elif words[0].lower() == ".ends" and inside:
            inside = False
            text.append(f".ends {netlist.cell}_probed")
        elif inside:
            text.append(line)
    path = pathlib.Path(folder) / f"{netlist.cell}_probed.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def owner(netlist, node):
    """The net of the device under test that a probed node belongs to, or None. The resistive extraction splits a
    net into pieces named NET__*, and a net's charge is that of all its pieces, the load's CIN pieces on the carry
    net among them. The pieces of its own inputs and supplies are charged from outside the cell."""
    copy, _, name = node.partition("_")
    if copy not in ("dut", "load"):
        return node
    net = name.split("__")[0]
    if copy == "load":
        return "carry" if net == "CIN" and net != name else None
    if net in (netlist.carry, netlist.sum):
        return "carry" if net == netlist.carry else "sum"
    return None if net in netlist.ports else f"dut_{net}"


def switching(netlist, values, vdd):
    """Probed nodes of the device under test and its carry net that switch, with their swing from the carry low to
    the carry high."""
    nodes = ["carry", "sum"] + [f"{copy}_{node}" for copy in ("dut", "load") for node in netlist.internal]
    nodes = [node for node in nodes if owner(netlist, node)]
    swings = {node: values[f"{node}_middle"] - values[f"{node}_stop"] for node in nodes}
    return {node: swing for node, swing in swings.items() if abs(swing) > SETTLED * vdd}


def write_charge_deck(netlist, corner, folder, values):
    vdd = corner.vdd
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probed = write_probed(netlist, folder)
    lines = spice.header(f"charge over swing of {netlist.cell} at {corner.name}", corner, [probed])
    lines += ["", "* every net held at its settled level with the carry low, then stepped to its level with the "
                  "carry high"]
    for copy in ("dut", "load"):
        lines += [f"v{copy} vdd_{copy} 0 {vdd}", f"vgnd_{copy} gnd_{copy} 0 0"]
    for node in probed_nodes(netlist):
        low, high = values[f"{node}_stop"], values[f"{node}_middle"]
        lines.append(f"v{node} {node} 0 pwl(0 {low:.6g} {HOLD:g} {low:.6g} {HOLD + STEP:g} {high:.6g} "
                     f"{SPAN:g} {high:.6g})")
    lines += ["", instance(netlist, "dut", probed=True), instance(netlist, "load", probed=True)]

    # the step is short so that channel current while it lasts adds well under a percent to the charge
    control = [f"tran {CHARGE_STEP:g} {SPAN:g} 0 {CHARGE_STEP:g}"]
    for node in switching(netlist, values, vdd):
        control += [f"let i_{node} = -i(v{node})",
                    f"meas tran q_{node} integ i_{node} from={HOLD / 2:g} to={SPAN - HOLD / 2:g}",
                    f"echo RESULT q_{node} $&q_{node}"]
    deck = folder / "charge.sp"
    deck.write_text("\n".join(lines + spice.control(control)))
    return deck


def check_sense(netlist, values, vdd, where):
    # the carry follows cin at every settled moment, inverted or not
    for moment in ("start", "middle", "stop"):
        cin, carry = values[f"cin_{moment}"], values[f"carry_{moment}"]
        if (abs(carry - cin) > vdd / 2) != netlist.inverting:
            sense = "invert" if netlist.inverting else "follow"
            raise CarryError(f"{netlist.carry} of {netlist.cell} does not {sense} CIN at the {moment} "
                             f"(CIN {cin:.3g} V, {netlist.carry} {carry:.3g} V), for {where}")


def settled(netlist, values, vdd, where):
    # the driver has the sense of the cell, so the cin of an inverting cell starts high
    first = vdd if netlist.inverting else 0
    levels = (("cin_start", first), ("cin_middle", vdd - first), ("cin_stop", first),
              ("carry_start", 0), ("carry_middle", vdd), ("carry_stop", 0),
              ("load_carry_middle", vdd - first), ("load_carry_stop", first))
    for name, rail in levels:
        if abs(values[name] - rail) > SETTLED * vdd:
            raise CarryError(f"{name} is {values[name]:.4g} V, not settled at {rail:g} V, for {where}")


def delays(netlist, values, where):
    # rise and fall name the carry edge
    early, late = ("cin_fall", "cin_rise") if netlist.inverting else ("cin_rise", "cin_fall")
    rise = values["carry_rise"] - values[early]
    fall = values["carry_fall"] - values[late]
    for name, delay in (("rise", rise), ("fall", fall)):
        if not 0 < delay < HALF_PERIOD:
            raise CarryError(f"carry {name} delay is {delay * PS:.4g} ps, outside 0 to {HALF_PERIOD * PS:g} ps, "
                             f"for {where}")
    return rise, fall


def say(text):
    sys.stdout.write(f"carry: {text}\n")
    sys.stdout.flush()


def corner(name, limits=LIMITS):
    with spice.errors_as(CarryError):
        return spice.corner(name, limits)


def run_deck(deck, names):
    with spice.errors_as(CarryError):
        return spice.run(deck, names)


def simulate(cell, corner_name, netlist=None, folder=None, limits=LIMITS, extraction="c"):
    chosen = corner(corner_name, limits)
    netlist = read_netlist(netlist or extracted(cell, extraction), cell, extraction)
    folder = pathlib.Path(folder or RUNS / f"{cell}_{chosen.name}")
    vdd = chosen.vdd

    say(f"{cell} at {chosen.name}, bench ...")
    began = time.monotonic()
    deck = write_deck(netlist, chosen, folder / "bench")
    values = run_deck(deck, expected_names(netlist))
    where = deck.with_suffix(".log")
    check_sense(netlist, values, vdd, where)
    settled(netlist, values, vdd, where)
    rise, fall = delays(netlist, values, where)
    if values["e_supply"] + values["e_ground"] + values["e_input"] <= 0 or values["q_supply"] <= 0:
        raise CarryError(f"non-positive energy or supply charge of {cell}, for {where}")
    say(f"{cell} at {chosen.name}, bench: rise {rise * PS:.1f} ps, fall {fall * PS:.1f} ps, "
        f"{time.monotonic() - began:.1f} s")

    say(f"{cell} at {chosen.name}, charge over swing ...")
    began = time.monotonic()
    swings = switching(netlist, values, vdd)
    deck = write_charge_deck(netlist, chosen, folder / "charge", values)
    charges = run_deck(deck, [f"q_{node}" for node in swings])
    # each net takes its charge from the supply on its own rising edge. a net whose charge moves against its
    # swing is a floating net pushed by coupling, which takes its charge from the falling side instead
    taken = {}
    for node, swing in swings.items():
        net = owner(netlist, node)
        if net:
            taken[net] = taken.get(net, 0.0) + charges[f"q_{node}"] * (1 if swing > 0 else -1)
    delivered = {net: max(0.0, charge) for net, charge in taken.items()}
    charge_carry = delivered.get("carry", 0.0)
    if charge_carry <= 0:
        raise CarryError(f"the carry net of {cell} takes no charge from the supply, for {deck.with_suffix('.log')}")
    charge_inside = sum(charge for node, charge in delivered.items() if node != "carry")
    say(f"{cell} at {chosen.name}, charge over swing: {(charge_carry + charge_inside) / vdd * FF:.2f} fF, "
        f"{time.monotonic() - began:.1f} s")

    return Result(cell, chosen, netlist.extraction, netlist.carry, netlist.inverting, rise, fall, values["e_supply"],
                  values["e_ground"], values["e_input"], values["q_supply"], charge_carry, charge_inside, folder, values,
                  delivered)


def one_extraction(results):
    """The extraction of every result of a table, which must be the same."""
    kinds = {result.extraction for result in results}
    if len(kinds) != 1:
        mixed = ", ".join(f"{result.cell} on {result.extraction}" for result in results)
        raise CarryError(f"cannot set {mixed} beside each other; a table holds one extraction")
    return kinds.pop()


def report(results, command):
    chosen = results[0].corner
    extraction = one_extraction(results)
    moments = times()
    lines = [
        f"Generated by `{command}` at corner {chosen.name} ({chosen.process} models, {chosen.vdd:.2f} V, "
        f"{chosen.temp:g} C), on the {extraction} extraction ({NAMES[extraction]}).",
        "",
        "Carry delay and energy of one stage of a carry ring. Three copies of each cell have A tied to their own "
        "VPWR and B to their own VGND, so each carry output follows CIN. An ideal ramp of "
        f"{RAMP * PS:g} ps drives CIN of the driver copy, whose carry output drives CIN of the device under test, "
        "whose carry output drives CIN of the load copy. Sum outputs are left open. Delays run from 50 % of CIN to "
        "50 % of the carry output of the device under test. The energy is drawn through every terminal of the "
        "device under test (VPWR, VPB and A on its own supply, VGND, VNB and B on its own ground, and CIN) over one "
        f"rise and one fall of its carry output ({moments['start'] * 1e9:g} ns to {moments['stop'] * 1e9:g} ns, "
        "leakage included), divided by two.",
        "",
        "| Cell | Extraction | Carry output | Carry rise (ps) | Carry fall (ps) | Mean (ps) "
        "| Energy per carry transition (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        output = f"{result.carry}, inverting" if result.inverting else f"{result.carry}, non-inverting"
        lines.append(f"| {result.cell} | {result.extraction} | {output} | {result.rise * PS:.1f} "
                     f"| {result.fall * PS:.1f} | {result.mean * PS:.1f} | {result.energy * FJ:.2f} |")

    lines += [
        "",
        "## Hand estimate",
        "",
        "The energy per carry transition is compared with C_sw VDD^2 / 2. C_sw is the charge that the supply of "
        "the device under test delivers in one cycle to the nets that switch, divided by VDD, and each net is "
        "taken to fill from the supply on its own rising edge. The charge of each net comes from a second "
        "simulation in which every net of the device under test and of the load is held at its settled level with "
        f"the carry low and then stepped in {STEP * PS:g} ps to its level with the carry high, too fast for channel "
        "current to add more than a fraction of a percent. The charge of a net over this swing covers its gate, "
        "junction and wire capacitance and the Miller charge of nets that swing against it. The carry net includes "
        "the CIN input of the load. A net that swings only part of VDD counts with the charge it takes, and a "
        "floating net whose charge moves against its swing is pushed by coupling and counts as zero. The estimate "
        "leaves out short-circuit current and the energy through CIN.",
        "",
        "The charge that VPWR delivers over the cycle, times VDD, is the supply energy measured a second way. It "
        "exceeds C_sw VDD by the short-circuit charge. The charge accounting is good to about 1 %, because a few "
        "small nets fill through a pass device from a falling neighbour rather than from the supply and are still "
        "counted, so a ratio within 1 % of one means that the short-circuit charge is too small to resolve. "
        "tests/test_carry.py holds the energy of both cells to "
        f"within {round(BOUND * 100)} % of C_sw VDD^2 / 2.",
        "",
        "| Figure | " + " | ".join(result.cell for result in results) + " |",
        "|---|" + "---|" * len(results),
    ]
    rows = [
        ("C_sw of the carry net (fF)", lambda r: f"{r.charge_carry / r.corner.vdd * FF:.2f}"),
        ("C_sw of the other nets (fF)", lambda r: f"{r.charge_inside / r.corner.vdd * FF:.2f}"),
        ("Nets counted",
         lambda r: ", ".join(node.removeprefix("dut_") for node, charge in r.charges.items() if charge)),
        ("C_sw VDD^2 / 2 (fJ)", lambda r: f"{r.estimate * FJ:.2f}"),
        ("Energy per carry transition (fJ)", lambda r: f"{r.energy * FJ:.2f}"),
        ("Energy over C_sw VDD^2 / 2", lambda r: f"{r.energy / r.estimate:.2f}"),
        ("VPWR charge over the cycle (fC)", lambda r: f"{r.charge_supply * FC:.2f}"),
        ("VPWR charge over C_sw VDD", lambda r: f"{r.charge_supply / (r.switched * r.corner.vdd):.3f}"),
        ("VPWR charge times VDD (fJ)", lambda r: f"{r.charge_supply * r.corner.vdd * FJ:.2f}"),
        ("Supply energy over the cycle (fJ)", lambda r: f"{r.energy_supply * FJ:.2f}"),
        ("Energy through CIN over the cycle (fJ)", lambda r: f"{r.energy_input * FJ:.3f}"),
    ]
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(value(result) for result in results) + " |")
    return "\n".join(lines) + "\n"


def measure_all(cells, chosen, extraction="c"):
    with ThreadPoolExecutor(max_workers=spice.SIMULATIONS) as pool:
        return dict(zip(cells, pool.map(partial(simulate, corner_name=chosen.name, extraction=extraction), cells)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.carry",
                                     description="carry delay and energy of a full adder in a carry ring")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--extraction", default="c", choices=EXTRACT,
                        help="c reads build/extracted, rc the resistive netlists of build/extracted_rc")
    parser.add_argument("--out", help="report path, runs/carry_PROCESS.txt by default, runs/carry_PROCESS_rc.txt on rc")
    args = parser.parse_args(argv)
    try:
        chosen = corner(args.corner)
        for cell in CELLS:
            read_netlist(extracted(cell, args.extraction), cell, args.extraction)
        results = measure_all(CELLS, chosen, args.extraction)
        command = f"python -m abrisk.carry --corner {chosen.name} --extraction {args.extraction}"
        if args.out:
            command += f" --out {args.out}"
        text = report([results[cell] for cell in CELLS], command)
    except spice.SpiceError as error:
        sys.exit(f"carry: {error}")
    suffix = "" if args.extraction == "c" else f"_{args.extraction}"
    out = pathlib.Path(args.out or ROOT / "runs" / f"carry_{chosen.process}{suffix}.txt")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    say(f"wrote {out}")


if __name__ == "__main__":
    main()
