import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys
from dataclasses import dataclass

from . import characterise, liberty, spice
from .library import ROOT, cell as library_cell
from .logic import arcs

CORNER = "tt_025C_1v80"
LIBERTY = ROOT / "lib" / f"abr__{CORNER}.lib"
OUT = ROOT / "runs" / "liberty_optimism_tt.md"
BUILD = ROOT / "build" / "optimism"

# the input transition of the specify blocks, an entry of the kit's index (ns)
SLEW = characterise.SLEW_INDEX[3]
FANOUT = 4
# cell: (input, output), and the input whose capacitance makes up the load
ARCS = {"abr_inv_1": ("A", "Y"), "abr_inv_4": ("A", "Y"), "abr_clkbuf_8": ("A", "X"), "abr_fa_cmc_1": ("CIN", "COUT_N")}
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}
# the margin of signoff's arcs check, which the c simulation must keep from the Liberty (ns)
RELATIVE, ABSOLUTE = 0.05, 0.002
# sources behind the figures, whose uncommitted changes the report names
SOURCES = ("abrisk", "cells", "tech", "lib", "signoff/abr.toml", "signoff/resistive.toml", "signoff/abr.limits.toml")


class OptimismError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    capacitance: float
    load: float
    top: float
    liberty: dict

    @property
    def past_top(self):
        return FANOUT * self.capacitance > self.top


@dataclass(frozen=True)
class Simulated:
    figures: dict
    states: dict


def index_row(index, slew, where):
    for row, value in enumerate(index):
        if math.isclose(value, slew, rel_tol=1e-5):
            return row
    raise OptimismError(f"{where}: {slew:g} ns is not an input transition of the index ({', '.join(map(str, index))})")


def at_load(table, slew, load, where):
    """A table's figure at an input transition of its index, linear in load between the index loads around it."""
    index_1, index_2, rows = table
    if len(index_2) < 2 or any(low >= high for low, high in zip(index_2, index_2[1:])):
        raise OptimismError(f"{where}: the loads of the index do not rise")
    values = rows[index_row(index_1, slew, where)]
    if not index_2[0] <= load <= index_2[-1]:
        raise OptimismError(f"{where}: {load * 1e3:.4g} fF lies outside the loads of the table "
                            f"({index_2[0] * 1e3:.4g} to {index_2[-1] * 1e3:.4g} fF), which is not extrapolated")
    column = next(column for column in range(1, len(index_2)) if load <= index_2[column])
    low, high = index_2[column - 1], index_2[column]
    share = (load - low) / (high - low)
    return values[column - 1] + share * (values[column] - values[column - 1])


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise OptimismError(f"no Liberty at {path}")
    try:
        return liberty.read(path), liberty.capacitance(path)
    except liberty.LibertyError as error:
        raise OptimismError(str(error)) from None


def arc_of(tables, capacitances, path, cell, pin, output, slew=SLEW):
    """The arc at FANOUT times the pin's capacitance, or at the top of the load index where that lies past it."""
    if cell not in tables:
        raise OptimismError(f"{path} has no cell {cell}")
    related = tables[cell].get(output, {}).get(pin)
    if not related:
        raise OptimismError(f"{path}: {cell} has no arc from {pin} to {output}")
    capacitance = capacitances.get(cell, {}).get(pin)
    if capacitance is None:
        raise OptimismError(f"{path}: {cell}/{pin} has no capacitance")
    missing = [kind for kind in KINDS if kind not in related]
    if missing:
        raise OptimismError(f"{path}: the arc from {pin} to {output} of {cell} has no {', '.join(missing)}")
    top = min(related[kind][1][-1] for kind in KINDS)
    load = min(FANOUT * capacitance, top)
    figures = {kind: at_load(related[kind], slew, load, f"{path}, {kind} of {cell} from {pin} to {output}")
               for kind in KINDS}
    return Arc(cell, pin, output, capacitance, load, top, figures)


def netlist(cell, extraction, folder=None):
    with spice.errors_as(OptimismError):
        path = pathlib.Path(folder) / f"{cell}.spice" if folder else spice.extracted(cell, extraction)
    if not path.is_file():
        raise OptimismError(f"no {extraction} netlist of {cell} at {path}, run '{spice.TARGETS[extraction]}'")
    with spice.errors_as(OptimismError):
        spice.extraction_of(spice.read_netlist(path, cell), extraction)
    return path


def points(arc, slew=SLEW):
    """One point of the characteriser for each side state in which the output follows the pin."""
    chosen = library_cell(arc.cell)

    # step and settling follow the Liberty's transitions, as the characteriser's follow its probes
    transitions = [arc.liberty["rise_transition"] * 1e-9, arc.liberty["fall_transition"] * 1e-9]
    expected, fast = max(max(transitions), 20e-12), max(min(transitions), 10e-12)
    tin = slew * 1e-9
    return [{"side": side, "start": 0, "tin": tin, "load": arc.load * 1e-12, "outputs": {arc.output: edge},
             "slew": expected, "fast": fast, "settle": max(0.5e-9, 3 * expected + tin)}
            for side, edge in arcs(chosen["inputs"], chosen["outputs"], arc.pin)[arc.output]]


def state_name(side):
    return ", ".join(f"{name}={level}" for name, level in side) or "none"


def slowest(planned, values, output):
    """Delay and transition (ns) of each output edge at its slowest side state."""
    node = output.lower()
    found = {}
    for index, point in enumerate(planned):
        first = point["outputs"][output]
        for n, edge in ((0, first), (1, characterise.OPPOSITE[first])):
            state = tuple(sorted(point["side"].items()))
            found.setdefault(edge, {})[state] = (values[(index, f"d{n}_{node}")], values[(index, f"s{n}_{node}")])
    figures, states = {}, {}
    for edge in ("rise", "fall"):
        if edge not in found:
            raise OptimismError(f"no {edge} of {output} was simulated")
        state, delay = characterise.slowest({state: pair[0] for state, pair in found[edge].items()})
        figures[f"cell_{edge}"] = delay * 1e9
        figures[f"{edge}_transition"] = found[edge][state][1] * 1e9
        states[edge] = state_name(state)
    return Simulated(figures, states)


def simulate(arc, extraction, folder=BUILD, extracted=None):
    """One ngspice process of the characteriser's deck on the netlist of one extraction."""
    planned = points(arc)
    path = netlist(arc.cell, extraction, extracted)
    run = characterise.Run(library_cell(arc.cell), arc.pin, CORNER, path,
                           pathlib.Path(folder) / f"{arc.cell}_{extraction}", planned)
    with spice.errors_as(OptimismError):
        values = run.run()
    return slowest(planned, values, arc.output)


def agrees(expected, simulated):
    return abs(simulated - expected) <= max(RELATIVE * abs(expected), ABSOLUTE)


def commit(root=ROOT, sources=SOURCES):
    done = subprocess.run(["git", "log", "-1", "--format=%h \"%s\""], cwd=root, capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise OptimismError(f"git cannot name the commit of {root}: {done.stderr.strip() or 'no commit'}")
    status = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=root, capture_output=True, text=True)
    if status.returncode:
        raise OptimismError(f"git cannot list the changes of {root}: {status.stderr.strip()}")
    changed = sorted({line[3:].strip() for line in status.stdout.splitlines() if line.strip()})
    line = done.stdout.strip()
    if changed:
        line += f" with uncommitted changes to {', '.join(changed)}"
    return line


def measure(names, path=LIBERTY, folder=BUILD, jobs=spice.SIMULATIONS):
    """{cell: (arc, {extraction: simulated})}, refused where the c simulation leaves the Liberty's margin."""
    tables, capacitances = read(path)
    chosen = {}
    for name in names:
        if name not in ARCS:
            raise OptimismError(f"{name} has no arc here (the cells are {', '.join(ARCS)})")
        chosen[name] = arc_of(tables, capacitances, path, name, *ARCS[name])
        for extraction in spice.EXTRACTIONS:
            netlist(name, extraction)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(name, extraction): pool.submit(simulate, arc, extraction, folder)
                   for name, arc in chosen.items() for extraction in spice.EXTRACTIONS}
        results = {key: future.result() for key, future in futures.items()}

    found = {}
    for name, arc in chosen.items():
        simulated = {extraction: results[(name, extraction)] for extraction in spice.EXTRACTIONS}
        keeps_margin(arc, simulated["c"], path)
        found[name] = (arc, simulated)
    return found


def keeps_margin(arc, simulated, path):
    """Refuses a c simulation that leaves the Liberty's margin, because that Liberty was then characterised on other
    netlists and the optimism would be measured against the wrong figures."""
    for kind in KINDS:
        expected, value = arc.liberty[kind], simulated.figures[kind]
        if not agrees(expected, value):
            raise OptimismError(f"{arc.cell} {kind}: the c simulation gives {value * 1e3:.1f} ps against "
                                f"{expected * 1e3:.1f} ps in {path}, past {RELATIVE * 100:g} % or "
                                f"{ABSOLUTE * 1e3:g} ps, so that Liberty is not of these netlists")


def report(found, command, made_on, path=LIBERTY):
    lines = [f"Generated by `{command}` on commit {made_on}, from {pathlib.Path(path).name} and the c and rc "
             f"extractions at corner {CORNER}.",
             "",
             f"Each cell's arc is taken from the Liberty at an input transition of {SLEW:g} ns and a load of "
             f"{FANOUT} times its input's capacitance in the Liberty, or at the top of the load index where that "
             "lies past it. The Liberty's figure is its entry at that input transition, linear in load between the "
             "two index loads around the load. The c and rc columns are the characteriser's deck "
             "(`abrisk.characterise.Run`) at the same point on Magic's capacitance-only netlist and on the resistive "
             "netlist, and each edge is that of the slowest side state, as in the Liberty. Rise and fall name the "
             f"output edge. The c figures keep within {RELATIVE * 100:g} % or {ABSOLUTE * 1e3:g} ps of the Liberty.",
             "",
             "| Cell | Arc | Load (fF) | Edge | Delay, Liberty (ps) | c (ps) | rc (ps) | rc / Liberty "
             "| Transition, Liberty (ps) | c (ps) | rc (ps) | rc / Liberty | Slowest side state |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (arc, simulated) in found.items():
        load = f"{arc.load * 1e3:.2f} ({arc.load / arc.capacitance:.2f} x C_{arc.pin})"
        for edge in ("rise", "fall"):
            row = [name, f"{arc.pin} to {arc.output}", load, edge]
            for kind in (f"cell_{edge}", f"{edge}_transition"):
                c, rc = simulated["c"].figures[kind], simulated["rc"].figures[kind]
                row += [f"{arc.liberty[kind] * 1e3:.1f}", f"{c * 1e3:.1f}", f"{rc * 1e3:.1f}",
                        f"{rc / arc.liberty[kind]:.3f}"]
            states = simulated["c"].states[edge], simulated["rc"].states[edge]
            row.append(states[0] if states[0] == states[1] else f"{states[0]} (c), {states[1]} (rc)")
            lines.append("| " + " | ".join(row) + " |")
    for arc, _ in found.values():
        if arc.past_top:
            lines += ["", f"{FANOUT} x C_{arc.pin} of {arc.cell} is {FANOUT * arc.capacitance * 1e3:.2f} fF, past the "
                          f"top of {arc.output}'s load index ({arc.top * 1e3:.2f} fF), so "
                          "its arc is taken at that top load."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m abrisk.optimism",
                                     description="the tt Liberty against the c and rc extractions at one arc of each "
                                                 "cell")
    parser.add_argument("cells", nargs="*", default=list(ARCS))
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    command = " ".join(["python -m abrisk.optimism", *argv])
    try:
        made_on = commit()
        found = measure(args.cells, args.liberty, args.build)
    except spice.SpiceError as error:
        sys.exit(f"optimism: {error}")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(found, command, made_on, args.liberty))
    print(f"optimism: wrote {out}")


if __name__ == "__main__":
    main()
