import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

from . import pattern, spice, sweep
from .spice import ROOT

POINT = (1.0, 1.0)
CORNER = "tt_025C_1v80"
FOLDER = ROOT / "build" / "energy_check"
DESCRIPTIONS = {"c": "capacitance-only", "rc": "resistive"}
EXTRACTION = "rc"
# Magic names the pieces of a net that resistors split NAME__PIECE and keeps NAME as one of them
PIECE = "__"
EPS0 = 8.8541878128e-12
MICRON = 1e-6
FF, FJ = 1e15, 1e15
DUT = "xdut_0"
# port of the load copy on each output of the device under test, and the output's net in the deck
LOADS = {sweep.CMC.carry: "CIN", sweep.CMC.sum: "A"}
OUTPUTS = {sweep.CMC.carry: "carry_0", sweep.CMC.sum: "sum_0"}
SETTINGS = ("w", "l", "ad", "as", "pd", "ps")


class EnergyCheckError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Constants:
    """BSIM4 capacitance constants of one model bin, in SI units."""
    toxe: float
    epsrox: float
    cgso: float
    cgdo: float
    cjs: float
    cjsws: float
    cjswgs: float

    @property
    def oxide(self):
        return self.epsrox * EPS0 / self.toxe


# tt values of the bins that hold w = 0.42 um and l = 0.15 um (nshort_model.48 and phighvt_model.48 of the kit's
# continuous/models_fet.spice), with the switches of continuous/parameters_fet_tt.spice evaluated
KIT = {
    "sky130_fd_pr__nfet_01v8": Constants(toxe=4.148e-9, epsrox=3.9, cgso=2.449068e-10, cgdo=2.449068e-10,
                                         cjs=1.35e-3, cjsws=3.67354e-11, cjswgs=2.38233e-10),
    "sky130_fd_pr__pfet_01v8_hvt": Constants(toxe=4.23e-9, epsrox=3.9, cgso=5.93202e-11, cgdo=5.93202e-11,
                                             cjs=7.46100e-4, cjsws=9.27832e-11, cjswgs=2.47940e-10),
}
KIT_PROCESS = "tt"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    settings: dict

    @property
    def width(self):
        return self.settings["w"] * MICRON

    @property
    def length(self):
        return self.settings["l"] * MICRON


@dataclass(frozen=True)
class Terms:
    wiring: float
    gate: float
    junction: float
    load: float

    @property
    def total(self):
        return self.wiring + self.gate + self.junction + self.load


@dataclass(frozen=True)
class Estimate:
    energy: float
    switched: float
    shares: dict


@dataclass(frozen=True)
class Check:
    cell: str
    extraction: str
    corner: spice.Corner
    energy: float
    input_energy: float
    estimate: Estimate
    capacitance: dict
    levels: dict

    @property
    def supplied(self):
        """The part of E that the supply gives, which is what E_est estimates."""
        return self.energy - self.input_energy

    @property
    def input_share(self):
        return self.input_energy / self.energy

    @property
    def ratio(self):
        return self.supplied / self.estimate.energy


def read_elements(path, cell):
    """Transistors and capacitors (name, nodes, F) of subckt cell in an extracted netlist, on its merged nets."""
    with spice.errors_as(EnergyCheckError):
        return elements(spice.read_netlist(path, cell))


def merged(netlist):
    """Net of every node, where the nodes that resistors join form one net. A net is named by one of its own
    nodes, so a probe can reach it as a node of the netlist: its port, else the node whose name every other
    node of the net extends as NAME__PIECE (the net's name, which Magic keeps), else its first node in sorted
    order."""
    path, cell = netlist.path, netlist.cell
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node in netlist.ports + netlist.internal:
        root(node)
    for element in netlist.devices:
        for node in element.terminals:
            root(node)
    for _, nodes, _ in netlist.capacitors:
        for node in nodes:
            root(node)
    for name, nodes, value in netlist.resistors:
        if value <= 0:
            raise EnergyCheckError(f"{path}: resistor {name} of {cell} is not positive")
        first, second = (root(node) for node in nodes)
        if first != second:
            parent[max(first, second)] = min(first, second)

    groups = {}
    for node in parent:
        groups.setdefault(root(node), []).append(node)
    nets = {}
    for members in groups.values():
        ports = [port for port in netlist.ports if port in members]
        if len(ports) > 1:
            raise EnergyCheckError(f"{path}: resistors of {cell} join ports {', '.join(ports[:-1])} and "
                                   f"{ports[-1]}, which the estimate would short")
        kept = [node for node in members
                if all(other == node or other.startswith(node + PIECE) for other in members)]
        name = (ports or kept or sorted(members))[0]
        nets.update(dict.fromkeys(members, name))
    return nets


def internal(netlist):
    """Merged nets of the cell that hold no port, in the order the netlist first names them."""
    nets = merged(netlist)
    return list(dict.fromkeys(nets[node] for node in netlist.internal if nets[node] not in netlist.ports))


def elements(netlist):
    path, cell = netlist.path, netlist.cell
    nets = merged(netlist)
    devices = [transistor(device, path, nets) for device in netlist.devices]
    capacitors = []
    for name, nodes, value in netlist.capacitors:
        if value < 0:
            raise EnergyCheckError(f"{path}: capacitor {name} of {cell} is negative")
        ends = tuple(nets[node] for node in nodes)
        # a capacitor within one net holds no charge that the net's swing switches
        if ends[0] != ends[1]:
            capacitors.append((name, ends, value))
    return devices, capacitors


def transistor(device, path, nets):
    if len(device.terminals) != 4:
        raise EnergyCheckError(f"{path}: transistor {device.name} has {len(device.terminals)} terminals, not drain, "
                               f"gate, source and bulk")
    missing = [key for key in SETTINGS if key not in device.settings]
    if missing:
        raise EnergyCheckError(f"{path}: transistor {device.name} lacks {', '.join(missing)}")
    if device.settings["w"] <= 0 or device.settings["l"] <= 0:
        raise EnergyCheckError(f"{path}: transistor {device.name} has no positive w and l")
    return Device(device.name, *(nets[node] for node in device.terminals), device.model, device.settings)


def constants(devices, corner):
    if corner.process.lower() != KIT_PROCESS:
        raise EnergyCheckError(f"the capacitance constants are those of {KIT_PROCESS}, not {corner.process}")
    missing = sorted({device.model for device in devices if device.model not in KIT})
    if missing:
        raise EnergyCheckError(f"no capacitance constants for {', '.join(missing)}")
    return {device.name: KIT[device.model] for device in devices}


def gate(devices, found, net):
    total = 0.0
    for device in devices:
        if device.gate == net:
            kit = found[device.name]
            total += (kit.oxide * device.length + kit.cgso + kit.cgdo) * device.width
    return total


def junction(devices, found, net):
    # permod = 1: the perimeter includes the gate edge, which has a sidewall of its own
    total = 0.0
    for device in devices:
        kit = found[device.name]
        for terminal, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if terminal == net:
                total += (device.settings[area] * MICRON ** 2 * kit.cjs
                          + (device.settings[perimeter] * MICRON - device.width) * kit.cjsws
                          + device.width * kit.cjswgs)
    return total


def wiring(capacitors, net):
    return sum(value * nodes.count(net) for _, nodes, value in capacitors)


def capacitance(devices, capacitors, found, nets, loads=None):
    """Terms of the capacitance (F) of each net. loads maps a net to the port of the cell that it drives in a load
    copy, whose gates and wiring it also carries."""
    loads = loads or {}
    terms = {}
    for net in nets:
        load = 0.0
        if net in loads:
            load = gate(devices, found, loads[net]) + wiring(capacitors, loads[net])
        terms[net] = Terms(wiring(capacitors, net), gate(devices, found, net), junction(devices, found, net), load)
        if terms[net].total <= 0:
            raise EnergyCheckError(f"net {net} has no capacitance in the netlist")
    return terms


def steps(levels, count):
    """Changes of a settled level over each transition of a closed walk."""
    levels = list(levels)
    if len(levels) != count:
        raise EnergyCheckError(f"{len(levels)} levels where the walk has {count} transitions")
    if not all(math.isfinite(level) for level in levels):
        raise EnergyCheckError("a level is not a number")
    # the walk ends in its first state
    return [level - previous for previous, level in zip(levels[-1:] + levels[:-1], levels)]


def estimate(capacitances, levels, vdd, count):
    """E_est (J per transition), C_sw (F) and each net's share of E_est. The supply gives a net C dV on each
    rise of dV."""
    if set(capacitances) != set(levels):
        extra = sorted(set(capacitances) ^ set(levels))
        raise EnergyCheckError(f"nets {', '.join(extra)} have a capacitance or levels but not both")
    if not capacitances:
        raise EnergyCheckError("no nets to estimate")
    charges, swung = {}, 0.0
    for net, value in capacitances.items():
        if value <= 0:
            raise EnergyCheckError(f"net {net} has no capacitance")
        changes = steps(levels[net], count)
        charges[net] = sum(max(0.0, change) for change in changes) * value
        swung += sum(abs(change) for change in changes) * value
    total = sum(charges.values())
    if total <= 0:
        raise EnergyCheckError("no net rises over the walk")
    return Estimate(vdd * total / count, swung / (count * vdd), {net: charge / total for net, charge in charges.items()})


def probes(netlist):
    """Deck nets of the internal nets and outputs of the device under test, keyed by the cell's merged net, whose
    name is one of its nodes. The input pins are left out because the driver copies charge them;
    their net energy is measured in the deck and taken out of E before the comparison."""
    missing = [port for port in OUTPUTS if port not in netlist.ports]
    if missing:
        raise EnergyCheckError(f"{netlist.path}: {netlist.cell} has no port {', '.join(missing)}")
    return {net: f"{DUT}.{net}" for net in internal(netlist)} | OUTPUTS


def netlist_of(cell, extraction):
    if extraction not in spice.EXTRACTIONS:
        raise EnergyCheckError(f"unknown extraction '{extraction}', not one of {', '.join(spice.EXTRACTIONS)}")
    path = spice.extracted(cell, extraction)
    if not path.is_file():
        raise EnergyCheckError(f"{DESCRIPTIONS[extraction]} netlist of {cell} is missing at {path}; "
                               f"run '{spice.TARGETS[extraction]}'")
    return path


def check(cell=None, corner_name=CORNER, folder=FOLDER, extraction=EXTRACTION):
    """Simulated E of one point against E_est, both on the point's netlist of the extraction."""
    cell = cell or sweep.abr_fa_cmc.name_of(*POINT)
    path = netlist_of(cell, extraction)
    with spice.errors_as(EnergyCheckError):
        corner = spice.corner(corner_name)
        netlist = spice.read_netlist(path, cell)

    # switched capacitance
    devices, capacitors = elements(netlist)
    found = constants(devices, corner)
    nets = probes(netlist)
    terms = capacitance(devices, capacitors, found, nets, LOADS)

    # levels and energy from one sweep deck
    walk = pattern.eulerian()
    starts = sweep.schedule(walk)
    say(f"simulating {cell} at {corner.name} on its {DESCRIPTIONS[extraction]} netlist {path} with {len(nets)} "
        f"nets probed")
    with spice.errors_as(EnergyCheckError):
        deck, expected = sweep.deck([sweep.Point(cell, path, netlist.ports)], corner, folder, walk,
                                    list(nets.values()))
        values = spice.run(deck, expected)
        figures = sweep.figures(values, 0, walk, starts, corner.vdd)
    levels = {net: [values[f"probe_{number}_{index}"] for index in range(len(starts))]
              for number, net in enumerate(nets)}
    result = estimate({net: value.total for net, value in terms.items()}, levels, corner.vdd, len(starts))
    return Check(cell, extraction, corner, figures["energy"], figures["input_energy"], result, terms, levels)


def say(text):
    print(f"energy check: {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.energy_check",
                                     description="energy of the sweep against C_sw VDD^2 / 2 of the switched nets")
    parser.add_argument("--folder", default=FOLDER, type=pathlib.Path)
    parser.add_argument("--extraction", default=EXTRACTION, choices=spice.EXTRACTIONS,
                        help=f"capacitance-only (c) or resistive (rc) netlist; default {EXTRACTION}")
    args = parser.parse_args(argv)
    try:
        found = check(folder=args.folder, extraction=args.extraction)
    except spice.SpiceError as error:
        sys.exit(f"energy check: {error}")
    say(f"{found.cell} at {found.corner.name}, {DESCRIPTIONS[found.extraction]} extraction: "
        f"E {found.energy * FJ:.3f} fJ, of which the input pins take {found.input_energy * FJ:.3f} fJ "
        f"({found.input_share:.1%}) and the supply {found.supplied * FJ:.3f} fJ")
    say(f"E_est {found.estimate.energy * FJ:.3f} fJ, C_sw {found.estimate.switched * FF:.3f} fF, "
        f"supplied E / E_est {found.ratio:.3f}")
    largest = sorted(found.estimate.shares.items(), key=lambda item: -item[1])[:3]
    say("largest nets: " + ", ".join(f"{net} {share:.0%} ({found.capacitance[net].total * FF:.2f} fF)"
                                     for net, share in largest))


if __name__ == "__main__":
    main()
