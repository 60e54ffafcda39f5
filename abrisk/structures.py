import argparse
import dataclasses
import functools
import os
import pathlib
import re
import sys

from .library import POINT, ROOT, entry
from .logic import Function

SITE = 0.46
ROW = 2.72
KIT = "sky130_fd_sc_hd"
TAP = f"{KIT}__tapvpwrvgnd_1"
FILL = f"{KIT}__fill_1"
TIE = f"{KIT}__conb_1"
# supply pins of every cell and the block nets that the platform's power grid joins them to
SUPPLY_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# the kit's limit is 15 um; the platform's tapcell keeps 14, and so do the slots
TAP_DISTANCE = 14.0
# stage rows of a ring block, as long as its core is wide
RING_ROW = 88.32
# the densest of the mirror adder's table points by gate width per area
DENSE = "abr_fa_cmc_k4p5_k9p5"


class StructureError(ValueError):
    pass


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclasses.dataclass
class Ring:
    """The loop of a ring: its instances in signal order, the adder count N and the node that starts it."""
    loop: list
    adders: int
    start: str


@dataclasses.dataclass
class Structure:
    name: str
    ports: dict
    stages: list
    others: list = dataclasses.field(default_factory=list)
    row_length: float = None
    ring: Ring = None
    views: str = None


def chain(*cells):
    """Instances in a line from port `in` to port `out`, each driving the next."""
    instances = []
    for number, (name, cell, pins) in enumerate(cells):
        source = "in" if number == 0 else f"n{number}"
        target = "out" if number == len(cells) - 1 else f"n{number + 1}"
        instances.append(Instance(name, cell, {pins[0]: source, pins[1]: target}))
    return instances


def observation(node):
    """The chain that every ring drives from the CIN node of its first stage to the port out."""
    return [Instance("o_inv_1", "abr_inv_1", {"A": node, "Y": "o1"}),
            Instance("o_inv_4", "abr_inv_4", {"A": "o1", "Y": "o2"}),
            Instance("o_clkbuf_8", "abr_clkbuf_8", {"A": "o2", "X": "out"})]


def ring(name, cell, count, carry, ties=None, closing=None, length=RING_ROW):
    """A ring of count stages of cell, whose carry (input, output) pins run from c1 round to c1.

    ties holds the side inputs and their levels, driven by one kit tie cell; closing is an inverting cell with
    pins (A, Y) that closes the loop after the last stage."""
    carry_in, carry_out = carry
    others, stages, loop = [], [], []
    if ties:
        others.append(Instance("u_tie", TIE, {"HI": "one", "LO": "zero"}))
        stages.append("u_tie")
    for number in range(1, count + 1):
        following = "c1" if number == count and closing is None else f"c{number + 1}"
        pins = {carry_in: f"c{number}", carry_out: following}
        for pin, level in (ties or {}).items():
            pins[pin] = "one" if level else "zero"
        others.append(Instance(f"s{number}", cell, pins))
        stages.append(f"s{number}")
        loop.append(f"s{number}")
    if closing is not None:
        others.append(Instance("u_close", closing, {"A": f"c{count + 1}", "Y": "c1"}))
        stages.append("u_close")
        loop.append("u_close")
    others += observation("c1")
    stages += [one.name for one in observation("c1")]
    return Structure(name=name, ports={"out": "output"}, stages=stages, others=others, row_length=length,
                     ring=Ring(loop=loop, adders=count, start="c1"))


def ripple(name, cell, bits, views, length):
    """A ripple-carry adder of bits stages of a mirror adder cell, with kit inverters and buffers at its ports.

    The cell's outputs are inverted, so every second stage takes its A and B through kit inverters and gives true
    outputs, and the stages between them give inverted ones, which kit inverters drive to the ports. views is the
    folder of the cell's gds, cells and lef when it is a sweep point."""
    ports = {f"{side}{bit}": "input" for side in "ab" for bit in range(bits)}
    ports["cin"] = "input"
    ports.update({f"sum{bit}": "output" for bit in range(bits)})
    ports["cout"] = "output"
    others, stages, carry = [], [], "cin"
    for bit in range(bits):
        odd = bit % 2 == 1
        a, b = f"a{bit}", f"b{bit}"
        if odd:
            others += [Instance(f"u_a{bit}", f"{KIT}__inv_1", {"A": a, "Y": f"{a}_n"}),
                       Instance(f"u_b{bit}", f"{KIT}__inv_1", {"A": b, "Y": f"{b}_n"})]
            a, b = f"{a}_n", f"{b}_n"
        suffix = "" if odd else "_n"
        following, total = f"c{bit + 1}{suffix}", f"s{bit}{suffix}"
        others.append(Instance(f"s_bit{bit}", cell, {"A": a, "B": b, "CIN": carry, "COUT_N": following,
                                                     "SUM_N": total}))
        stages.append(f"s_bit{bit}")
        others.append(port_driver(f"u_sum{bit}", total, f"sum{bit}", odd))
        carry = following
    others.append(port_driver("u_cout", carry, "cout", bits % 2 == 0))
    return Structure(name=name, ports=ports, stages=stages, others=others, row_length=length, views=views)


def port_driver(name, source, port, true):
    if true:
        return Instance(name, f"{KIT}__buf_1", {"A": source, "X": port})
    return Instance(name, f"{KIT}__inv_1", {"A": source, "Y": port})


STRUCTURES = {
    "drivers": Structure(
        name="drivers",
        ports={"in": "input", "out": "output", "carry": "output", "total": "output"},
        stages=["s_inv_1", "s_inv_4", "s_clkbuf_8", "s_fa_cmc_1"],
        others=chain(("u_in", "sky130_fd_sc_hd__buf_2", "AX"), ("s_inv_1", "abr_inv_1", "AY"),
                     ("u_inv_2", "sky130_fd_sc_hd__inv_2", "AY"), ("s_inv_4", "abr_inv_4", "AY"),
                     ("u_inv_1", "sky130_fd_sc_hd__inv_1", "AY"), ("s_clkbuf_8", "abr_clkbuf_8", "AX"),
                     ("u_out", "sky130_fd_sc_hd__buf_4", "AX"))
        + [Instance("s_fa_cmc_1", "abr_fa_cmc_1", {"A": "n2", "B": "n4", "CIN": "n6", "COUT_N": "cn", "SUM_N": "sn"}),
           Instance("u_carry", "sky130_fd_sc_hd__inv_1", {"A": "cn", "Y": "carry"}),
           Instance("u_total", "sky130_fd_sc_hd__inv_1", {"A": "sn", "Y": "total"})],
        row_length=49.22,
    ),
    "ring_cmc31": ring("ring_cmc31", "abr_fa_cmc_1", 31, ("CIN", "COUT_N"), ties={"A": 1, "B": 0}),
    "ring_kitfa31": ring("ring_kitfa31", f"{KIT}__fa_1", 31, ("CIN", "COUT"), ties={"A": 1, "B": 0},
                         closing=f"{KIT}__clkinv_1"),
    "ring_kitinv31": ring("ring_kitinv31", f"{KIT}__clkinv_1", 31, ("A", "Y")),
    "dense": ripple("dense", DENSE, 4, "build/dense", 49.22),
}


def lef_sizes(folder=ROOT / "lef"):
    """{cell: (width, height)} of the library's abstracts."""
    sizes = {}
    for path in sorted(pathlib.Path(folder).glob("abr_*.lef")):
        for name, width, height in re.findall(r"^MACRO (\S+).*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", path.read_text(), re.M | re.S):
            sizes[name] = (float(width), float(height))
    return sizes


def plan(stages, sizes, distance=TAP_DISTANCE, row_length=None):
    """[(instance, cell, x offset, stage row)] of stages and slots, x in um from the start of the stage row.

    A slot of one site follows every stage and one stands before the first stage of each row. It holds a tap where the
    next stage's far edge would otherwise lie more than distance from the last tap, and fill otherwise. Stages that
    would pass row_length go on to the next stage row."""
    if not stages:
        raise StructureError("the stage list is empty")
    for name, cell in stages:
        if cell not in sizes:
            raise StructureError(f"stage {name} is a {cell}, which is not a library cell with a LEF")
        if sizes[cell][0] + SITE > distance:
            raise StructureError(f"stage {name} ({cell}, {sizes[cell][0]} um) is too wide to lie within {distance} um of a tap")
        if row_length is not None and sizes[cell][0] + 2 * SITE > row_length:
            raise StructureError(f"stage {name} ({cell}) does not fit a row of {row_length} um with its slots")
    placed, x, row, last_tap = [], 0.0, 0, None

    def fits(width):
        return row_length is None or x + width + SITE <= row_length

    def slot(needs_tap):
        nonlocal last_tap
        placed.append((f"slot_{sum(name.startswith('slot_') for name, *_ in placed)}", TAP if needs_tap else FILL,
                       round(x, 3), row))
        if needs_tap:
            last_tap = x

    for number, (name, cell) in enumerate(stages):
        width = sizes[cell][0]
        if number and not fits(width):
            x, row = 0.0, row + 1
        if x == 0.0:
            slot(True)
            x += SITE
        placed.append((name, cell, round(x, 3), row))
        x += width
        following = sizes[stages[number + 1][1]][0] if number + 1 < len(stages) else 0.0
        reach = x + SITE + (following if following and fits(following + SITE) else 0.0)
        slot(reach - last_tap > distance)
        x += SITE
    return placed


def kit_path(kind):
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / KIT
    return {"lef": root / "lef" / f"{KIT}.lef", "spice": root / "spice" / f"{KIT}.spice",
            "lib": root / "lib" / f"{KIT}__tt_025C_1v80.lib"}[kind]


def kit_sizes(cells, path=None):
    """{cell: (width, height)} of kit cells, from the kit's LEF."""
    path = pathlib.Path(path or kit_path("lef"))
    if not path.is_file():
        raise StructureError(f"kit LEF {path} not found")
    text = path.read_text()
    sizes = {}
    for cell in cells:
        found = re.search(rf"^MACRO {cell}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M | re.S)
        if not found:
            raise StructureError(f"{cell} has no SIZE in {path}")
        sizes[cell] = (float(found.group(1)), float(found.group(2)))
    return sizes


def subckt_ports(cell, folder=ROOT / "cells"):
    """Port order of a cell's schematic: the library's own or a sweep point's, in folder, or the kit's."""
    path = pathlib.Path(folder) / f"{cell}.spice" if entry(cell) else kit_path("spice")
    if not path.is_file():
        raise StructureError(f"no schematic for {cell} at {path}")
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    if not found:
        raise StructureError(f"{path} holds no .subckt {cell}")
    return found.group(1).split()


@functools.lru_cache(maxsize=None)
def functions(cell):
    """{output pin: Function} of a library cell, a sweep point or a kit cell; the kit's come from its tt Liberty."""
    if entry(cell):
        return {pin: Function(text) for pin, text in entry(cell)["outputs"].items()}
    if not cell.startswith(f"{KIT}__"):
        raise StructureError(f"{cell} is neither a library cell nor a {KIT} cell")
    path = kit_path("lib")
    text = path.read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise StructureError(f"{cell} is not in {path}")
    end = text.find("\n    cell (", start + 1)
    block = text[start:end if end > 0 else len(text)]
    found = re.findall(r'pin \("(\w+)"\) \{[^{}]*?direction : "output";[^{}]*?function : "([^"]+)"', block, re.S)
    if not found:
        found = re.findall(r'pin \("(\w+)"\) \{(?:[^{}]|\{[^{}]*\})*?function : "([^"]+)"', block, re.S)
    if not found:
        raise StructureError(f"{cell} has no output function in {path}")
    return {pin: Function(text) for pin, text in found}


def inversions(structure):
    """The number of inverting elements round a ring's loop, from the cells' functions and the ties."""
    if structure.ring is None:
        raise StructureError(f"{structure.name} is no ring")
    instances = {one.name: one for one in structure.others}
    levels = {}
    for one in structure.others:
        for pin, function in functions(one.cell).items():
            if not function.inputs and pin in one.pins:
                levels[one.pins[pin]] = int(function({}))
    loop = [instances[name] for name in structure.ring.loop]
    count = 0
    for number, one in enumerate(loop):
        driver = loop[number - 1]
        following = loop[(number + 1) % len(loop)]
        feeds = {net for pin, net in driver.pins.items() if pin in functions(driver.cell)}
        inputs = [pin for pin, net in one.pins.items() if net in feeds]
        outputs = [pin for pin in functions(one.cell) if one.pins.get(pin) in set(following.pins.values())]
        if len(inputs) != 1 or len(outputs) != 1:
            raise StructureError(f"{one.name} of {structure.name} does not carry the loop from {driver.name}")
        function = functions(one.cell)[outputs[0]]
        values = {}
        for pin in function.inputs:
            if pin == inputs[0]:
                continue
            net = one.pins.get(pin)
            if net not in levels:
                raise StructureError(f"{one.name}.{pin} of {structure.name} is neither tied nor in the loop")
            values[pin] = levels[net]
        low, high = (int(function({**values, inputs[0]: level})) for level in (0, 1))
        if low == high:
            raise StructureError(f"{one.name} of {structure.name} holds its output at {low}, so the loop is stuck")
        count += low == 1
    return count


def parity(structure):
    """Refuses a ring whose loop holds an even number of inverting elements."""
    count = inversions(structure)
    if count % 2 == 0:
        raise StructureError(f"{structure.name} has {count} inverting elements round its loop, an even number, "
                             f"so it latches instead of oscillating")
    return count


CONNECTION = re.compile(r"^\.(\w+)\((\S*)\)$")


def read_netlist(path):
    """{instance: (cell, {pin: net})} of a flat structural Verilog netlist, such as the flow's 6_final.v."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StructureError(f"netlist {path} not found")
    text = re.sub(r"//.*", "", path.read_text())
    body = re.search(r"^\s*module\s+\w+\s*\([^)]*\)\s*;(.*?)^\s*endmodule", text, re.M | re.S)
    if not body:
        raise StructureError(f"{path} holds no module")
    statements = [one.strip() for one in body.group(1).split(";") if one.strip()]
    instances = {}
    for statement in statements:
        if re.match(r"(input|output|inout|wire)\b", statement):
            continue
        found = re.match(r"(\S+)\s+(\S+)\s*\((.*)\)$", statement, re.S)
        if not found:
            raise StructureError(f"{path}: cannot read '{' '.join(statement.split())[:80]}'")
        cell, name, connections = found.groups()
        pins = {}
        for one in connections.split(","):
            connection = CONNECTION.match("".join(one.split()))
            if not connection:
                raise StructureError(f"{path}: cannot read connection '{one.strip()}' of {name}")
            if connection.group(2):
                pins[connection.group(1)] = connection.group(2)
        instances[name] = (cell, pins)
    return instances


def differences(structure, path):
    """How a final netlist departs from the description: instances added, lost, of another cell or rewired."""
    final = read_netlist(path)
    described = {one.name: (one.cell, one.pins) for one in structure.others}
    found = [f"{name} ({final[name][0]}) is not in the description" for name in sorted(set(final) - set(described))]
    found += [f"{name} ({described[name][0]}) is missing" for name in sorted(set(described) - set(final))]
    for name in sorted(set(final) & set(described)):
        if final[name][0] != described[name][0]:
            found.append(f"{name} is a {final[name][0]}, described as a {described[name][0]}")
        elif final[name][1] != described[name][1]:
            found.append(f"{name} is wired {final[name][1]}, described as {described[name][1]}")
    return found


def schematic(structure):
    """The structure as a SPICE subcircuit of its cells, written from its description."""
    ports = list(structure.ports) + ["VDD", "VSS"]
    lines = [f"* generated by python -m abrisk.structures from the description of {structure.name}",
             f".subckt {structure.name} {' '.join(ports)}"]
    for one in structure.others:
        nodes = []
        folder = ROOT / structure.views / "cells" if structure.views and POINT.fullmatch(one.cell) else ROOT / "cells"
        for pin in subckt_ports(one.cell, folder):
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
            else:
                nodes.append(one.pins.get(pin, f"{one.name}_{pin}".lower()))
        lines.append(f"X{one.name} {' '.join(nodes)} {one.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def verilog(structure):
    lines = [f"// generated by python -m abrisk.structures from the description of {structure.name}",
             f"module {structure.name} ({', '.join(structure.ports)});"]
    lines += [f"    {direction} {port};" for port, direction in structure.ports.items()]
    nets = sorted({net for one in structure.others for net in one.pins.values()} - set(structure.ports),
                  key=lambda net: (len(net), net))
    lines += [f"    wire {net};" for net in nets]
    for one in structure.others:
        pins = ", ".join(f".{pin}({net})" for pin, net in one.pins.items())
        lines.append(f"    {one.cell} {one.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def tapcell_tcl(structure, sizes):
    """The block's TAPCELL_TCL: stages and slots in order on the first abr_dbl row, then the platform's taps."""
    cells = {one.name: one.cell for one in structure.others}
    missing = [name for name in structure.stages if name not in cells]
    if missing:
        raise StructureError(f"stages {', '.join(missing)} are not instances of {structure.name}")
    placed = plan([(name, cells[name]) for name in structure.stages], sizes, row_length=structure.row_length)
    lines = [f"# generated by python -m abrisk.structures for {structure.name}",
             "set block [ord::get_db_block]",
             "set rows {}",
             "foreach candidate [$block getRows] {",
             "    if {[[$candidate getSite] getName] eq \"abr_dbl\" && [$candidate getOrient] eq \"R0\"} {",
             "        lappend rows [list [lindex [$candidate getOrigin] 1] [lindex [$candidate getOrigin] 0]]",
             "    }",
             "}",
             "set rows [lsort -integer -index 0 $rows]",
             f"if {{[llength $rows] < {placed[-1][3] + 1}}} {{ utl::error FLW 901 \"too few abr_dbl rows for the stages\" }}",
             "set dbu [[ord::get_db_tech] getDbUnitsPerMicron]",
             "set db [ord::get_db]",
             "",
             "proc place_at {inst x y orient} {",
             "    $inst setOrient $orient",
             "    $inst setLocation $x $y",
             "    $inst setPlacementStatus FIRM",
             "}",
             ""]
    for name, cell, offset, row in placed:
        lines.append(f"lassign [lindex $rows {row}] y0 x0")
        x = f"[expr {{$x0 + round({offset} * $dbu)}}]"
        if name.startswith("slot_"):
            for half, orient, y in ((0, "R0", "$y0"), (1, "MX", f"[expr {{$y0 + round({ROW} * $dbu)}}]")):
                lines += [f"set master [$db findMaster {cell}]",
                          f"set inst [odb::dbInst_create $block $master {name}_{half}]",
                          f"place_at $inst {x} {y} {orient}"]
        else:
            lines += [f"set inst [$block findInst {name}]",
                      f"if {{$inst eq \"NULL\"}} {{ utl::error FLW 902 \"no instance {name}\" }}",
                      f"place_at $inst {x} $y0 R0"]
    lines += ["", "tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)",
              "",
              "# pins now, because global placement without them diverges on a block of a few movable cells",
              "place_pins -hor_layers met3 -ver_layers met2", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.structures",
                                     description="write a structure's Verilog netlist and placement script")
    parser.add_argument("name")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.name not in STRUCTURES:
        sys.exit(f"structures: no structure named {args.name} ({', '.join(STRUCTURES)})")
    structure = STRUCTURES[args.name]
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sizes = lef_sizes()
        if structure.views:
            sizes.update(lef_sizes(ROOT / structure.views / "lef"))
        sizes.update(kit_sizes({one.cell for one in structure.others if one.cell not in sizes and not entry(one.cell)}))
        (out / f"{structure.name}.v").write_text(verilog(structure))
        (out / "tapcell.tcl").write_text(tapcell_tcl(structure, sizes))
        (out / f"{structure.name}.spice").write_text(schematic(structure))
    except StructureError as error:
        sys.exit(f"structures: {error}")
    print(f"structures: wrote {structure.name}.v, {structure.name}.spice and tapcell.tcl in {out}")


if __name__ == "__main__":
    main()
