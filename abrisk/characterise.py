import argparse
import concurrent.futures
import os
import pathlib
import sys
import time

from . import liberty, spice
from .library import ROOT, SUPPLIES, cell as library_cell, lef_area
from .logic import arcs, states

# corners of signoff/abr.limits.toml that have a Liberty file
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SLOWEST = "ss_100C_1v60"

# the kit's input transition index (ns)
SLEW_INDEX = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOAD_FLOOR = 0.0005
PROBE_LOADS = [0.005, 0.02, 0.08]
RAMP_SHARE = 0.6
START = 0.2e-9

OPPOSITE = {"rise": "fall", "fall": "rise"}


class CharError(spice.SpiceError):
    pass


def corner(name):
    if name not in CORNERS:
        raise CharError(f"corner '{name}' is not characterised here; the corners are {', '.join(CORNERS)}")
    with spice.errors_as(CharError):
        return spice.corner(name)


def read_netlist(path, name):
    """The port order of subckt name, after every line of the netlist has been read."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"no extracted netlist for {name} at {path}; run 'signoff extract signoff/abr.toml {name}'")
    with spice.errors_as(CharError):
        return list(spice.read_netlist(path, name).ports)


def load_top(loads, slews, limit):
    """The load at which the slew reaches limit, by linear interpolation between measured points."""
    if len(loads) != len(slews) or len(loads) < 2:
        raise CharError("the load limit needs at least two measured loads")
    pairs = sorted(zip(loads, slews))
    for (low, slow), (high, shigh) in zip(pairs, pairs[1:]):
        if slow <= limit <= shigh:
            return low + (high - low) * (limit - slow) / (shigh - slow) if shigh > slow else low
    (low, slow), (high, shigh) = pairs[-2], pairs[-1]
    if pairs[0][1] > limit:
        raise CharError(f"the slew is {pairs[0][1] * 1e9:.3g} ns, past the limit, already at {pairs[0][0] * 1e12:.3g} fF")
    if shigh <= slow:
        raise CharError("the slew does not grow with the load")
    return high + (limit - shigh) * (high - low) / (shigh - slow)


def load_index(top, points=7):
    """Geometric load index in pF from LOAD_FLOOR to top, rounded to 4 significant digits."""
    if top <= LOAD_FLOOR:
        raise CharError(f"top load {top} pF is not above {LOAD_FLOOR} pF")
    ratio = (top / LOAD_FLOOR) ** (1 / (points - 1))
    return [float(f"{LOAD_FLOOR * ratio ** n:.4g}") for n in range(points)]


def slowest(values):
    """The slowest side state's value: {state: delay} -> (state, delay)."""
    if not values:
        raise CharError("no side state was simulated")
    return max(values.items(), key=lambda item: item[1])


class Run:
    """One ngspice process: one cell, one switching pin, one corner."""

    def __init__(self, cell, pin, corner_name, netlist, folder, points, leakage=False):
        self.cell, self.pin, self.corner_name = cell, pin, corner_name
        self.corner = corner(corner_name)
        self.netlist = pathlib.Path(netlist)
        self.ports = read_netlist(netlist, cell["name"])
        missing = set(cell["inputs"]) | set(cell["outputs"]) | set(SUPPLIES)
        missing -= set(self.ports)
        if missing:
            raise CharError(f"{netlist} lacks ports {', '.join(sorted(missing))}")
        self.folder = pathlib.Path(folder)
        self.points = points
        self.leakage = leakage
        self.expected = {}

    def deck(self):
        vdd = self.corner.vdd
        pin = self.pin.lower()
        lines = spice.header(f"{self.cell['name']} {self.pin} {self.corner_name}", self.corner, [self.netlist])
        lines += [f"VVPWR vpwr 0 {vdd}", f"VVPB vpb 0 {vdd}", "VVGND vgnd 0 0", "VVNB vnb 0 0",
                  f"V{pin} {pin} 0 PWL(0 0 1e-9 0)"]
        for name in self.cell["inputs"]:
            if name != self.pin:
                lines.append(f"V{name.lower()} {name.lower()} 0 0")
        lines.append(f"XDUT {' '.join(port.lower() for port in self.ports)} {self.cell['name']}")
        for output in self.cell["outputs"]:
            lines.append(f"C{output.lower()} {output.lower()} 0 1e-15")
        control = []
        for index, point in enumerate(self.points):
            control += self._point(index, point, vdd)
        if self.leakage:
            control += self._leakage(len(self.points), vdd)
        return "\n".join(lines + spice.control(control))

    def _levels(self, state, vdd):
        """alter lines that set the inputs other than the switching one (models load once, so no reset)."""
        return [f"alter @v{name.lower()}[dc] = {level * vdd:g}" for name, level in state.items() if name != self.pin]

    def _measure(self, index, name, text):
        self.expected.setdefault(index, []).append(name)
        return [f"meas tran {name} {text}", f"echo RESULT {index} {name} $&{name}"]

    def _point(self, index, point, vdd):
        side, start, tin, load, settle = point["side"], point["start"], point["tin"], point["load"], point["settle"]
        ramp = tin / RAMP_SHARE
        t1, t2 = START, START + ramp + settle
        stop = t2 + ramp + settle
        # the ramp's corners are breakpoints, so the largest step only has to follow the output edge
        step = min(max(point.get("fast", point["slew"]) / 20, 1e-12), 20e-12)
        first_level, second_level = start * vdd, (1 - start) * vdd
        corners = [0, first_level, t1, first_level, t1 + ramp, second_level, t2, second_level, t2 + ramp, first_level]
        lines = [f"alter @v{self.pin.lower()}[pwl] = [ {' '.join(f'{value:.6g}' for value in corners)} ]"]
        lines += [f"alter c{output.lower()} = {load:.6g}" for output in self.cell["outputs"]]
        lines += self._levels(side, vdd)
        lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        for n, (window, edge_in) in enumerate(((t1, "rise" if start == 0 else "fall"), (t2, "fall" if start == 0 else "rise"))):
            for output, edge in point["outputs"].items():
                out_edge = edge if edge_in == "rise" else OPPOSITE[edge]
                node = output.lower()
                lines += self._measure(index, f"d{n}_{node}", f"trig v({self.pin.lower()}) val={half} {edge_in}=1 "
                                                            f"targ v({node}) val={half} {out_edge}=1")
                first, second = (low, high) if out_edge == "rise" else (high, low)
                lines += self._measure(index, f"s{n}_{node}", f"trig v({node}) val={first} {out_edge}=1 "
                                                            f"targ v({node}) val={second} {out_edge}=1")
        for name, (begin, end) in (("q0", (t1, t2)), ("q1", (t2, stop))):
            lines += self._measure(index, f"{name}p", f"integ i(vvpwr) from={begin:.6g} to={end:.6g}")
            lines += self._measure(index, f"{name}b", f"integ i(vvpb) from={begin:.6g} to={end:.6g}")
            lines += self._measure(index, f"{name}i", f"integ i(v{self.pin.lower()}) from={begin:.6g} to={end:.6g}")
        for name, at in (("i0", t1 * 0.9), ("i1", t2 - 0.02 * settle), ("i2", stop - 0.02 * settle)):
            lines += self._measure(index, name, f"find i(vvpwr) at={at:.6g}")
        return lines

    def _leakage(self, index, vdd):
        lines = []
        for number, state in enumerate(states(self.cell["inputs"])):
            level = state[self.pin] * vdd
            lines += [f"alter @v{self.pin.lower()}[pwl] = [ 0 {level:g} 1e-9 {level:g} ]"]
            lines += self._levels(state, vdd)
            lines += ["op", f"let leak{number} = -(i(vvpwr) + i(vvpb)) * {vdd}",
                      f"echo RESULT {index + number} leak $&leak{number}"]
            self.expected.setdefault(index + number, []).append("leak")
        return lines

    @property
    def where(self):
        return f"{self.cell['name']} {self.pin} {self.corner_name} ({self.folder / 'deck.log'})"

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "deck.sp"
        deck.write_text(self.deck())
        with spice.errors_as(CharError):
            found = spice.run(deck, where=self.where)
        return self.values(found)

    def parse(self, text, returncode=0):
        with spice.errors_as(CharError):
            found = spice.parse(text, returncode, self.where)
        return self.values(found)

    def values(self, found):
        """Parsed values keyed by (point, name), each expected one present."""
        values = {}
        for key, value in found.items():
            index, _, name = key.partition(" ")
            if not index.isdigit() or not name:
                raise CharError(f"cannot read result '{key}' for {self.where}")
            values[(int(index), name)] = value
        for index, names in self.expected.items():
            for name in names:
                if (index, name) not in values:
                    raise CharError(f"no value of {name} for point {index} of {self.where}")
        return values


def plan(cell, pin, load_tops, slew_models):
    """The points of one pin: every side state, input slew and load, each run once from each start level."""
    points = []
    found = arcs(cell["inputs"], cell["outputs"], pin)
    sides = []
    for output, pairs in found.items():
        for side, edge in pairs:
            for one, outputs in sides:
                if one == side:
                    outputs[output] = edge
                    break
            else:
                sides.append((side, {output: edge}))
    indices = {output: load_index(top) for output, top in load_tops.items()}
    for side, outputs in sides:
        # each output's table is run at its own load index, with every output carrying that load
        for output, edge in outputs.items():
            for row in range(7):
                for column in range(7):
                    load = indices[output][column] * 1e-12
                    tin = SLEW_INDEX[row] * 1e-9
                    slew = max(slew_models[other](load) for other in outputs)
                    fast = min(slew_models[other].gain * load for other in outputs)
                    points.append({"side": side, "start": 0, "tin": tin, "load": load, "row": row, "column": column,
                                   "outputs": {output: edge}, "switching": dict(outputs), "slew": slew,
                                   "fast": max(fast, 10e-12), "settle": max(0.5e-9, 3 * slew + tin)})
    return points, indices


def probe(cell, netlist, folder):
    """Slews at the slowest corner and the top input slew for a few loads: {output: (loads, worst slews)}."""
    points = []
    for pin in cell["inputs"]:
        for output, pairs in arcs(cell["inputs"], cell["outputs"], pin).items():
            for side, edge in pairs:
                for load in PROBE_LOADS:
                    points.append((pin, {"side": side, "start": 0, "tin": SLEW_INDEX[-1] * 1e-9, "load": load * 1e-12,
                                         "outputs": {output: edge}, "slew": 2e-9, "settle": 25e-9}))
    found = {}
    for pin in cell["inputs"]:
        mine = [point for owner, point in points if owner == pin]
        run = Run(cell, pin, SLOWEST, netlist, pathlib.Path(folder) / f"probe_{pin}", mine)
        values = run.run()
        for index, point in enumerate(mine):
            for output in point["outputs"]:
                slew = max(values[(index, f"s{n}_{output.lower()}")] for n in (0, 1))
                loads = found.setdefault(output, {})
                loads[point["load"]] = max(loads.get(point["load"], 0), slew)
    return {output: (sorted(loads), [loads[load] for load in sorted(loads)]) for output, loads in found.items()}


class Linear:
    """Slew against load through the first and last probe: a generous figure for the settling time, and its
    gain alone for the time step, which then follows the output edge rather than the input ramp."""

    def __init__(self, loads, slews):
        (self.low, self.slow), (high, shigh) = (loads[0], slews[0]), (loads[-1], slews[-1])
        self.gain = (shigh - self.slow) / (high - self.low)

    def __call__(self, load):
        return max(self.slow + self.gain * (load - self.low), 20e-12)


def tables(cell, pin, points, values, vdd):
    """Liberty tables of one pin from the parsed values."""
    out = {}
    for output in cell["outputs"]:
        per = [(index, point) for index, point in enumerate(points) if output in point["outputs"]]
        if not per:
            continue
        grid = {}
        for index, point in per:
            node = output.lower()
            start_edge = point["outputs"][output]
            for n in (0, 1):
                edge = start_edge if n == 0 else OPPOSITE[start_edge]
                key = (point["row"], point["column"], edge)
                state = tuple(sorted(point["side"].items()))
                grid.setdefault(key, {})[state] = (values[(index, f"d{n}_{node}")], values[(index, f"s{n}_{node}")],
                                                   energy(point, values, index, n, vdd))
        table = {}
        for (row, column, edge), by_state in grid.items():
            state, delay = slowest({state: value[0] for state, value in by_state.items()})
            table.setdefault(f"cell_{edge}", [[None] * 7 for _ in range(7)])[row][column] = delay * 1e9
            table.setdefault(f"{edge}_transition", [[None] * 7 for _ in range(7)])[row][column] = by_state[state][1] * 1e9
            energies = [value[2] for value in by_state.values()]
            table.setdefault(f"{edge}_power", [[None] * 7 for _ in range(7)])[row][column] = sum(energies) / len(energies) * 1e12
        out[output] = table
    return out


def energy(point, values, index, n, vdd):
    """Internal energy of one window: drawn from VPWR and VPB, less leakage, less the CV2 of each output that rises.

    The rest is shared evenly by the outputs that switch in the window."""
    window = (point["tin"] / RAMP_SHARE + point["settle"])
    charge = values[(index, f"q{n}p")] + values[(index, f"q{n}b")]
    before, after = values[(index, f"i{n}")], values[(index, f"i{n + 1}")]
    drawn = -vdd * charge - (-vdd) * (before + after) / 2 * window
    switching = point.get("switching", point["outputs"])
    rising = sum(1 for first in switching.values() if (first if n == 0 else OPPOSITE[first]) == "rise")
    drawn -= point["load"] * vdd ** 2 * rising
    return drawn / len(switching)


def capacitance(point, values, index, vdd):
    """Input pin capacitance from the charge over each swing (pF): (rise, fall)."""
    first, second = abs(values[(index, "q0i")]) / vdd, abs(values[(index, "q1i")]) / vdd
    return first * 1e12, second * 1e12


def characterise(names, corners, extracted, out, build, jobs, lef=ROOT / "lef"):
    started = time.time()
    cells = [library_cell(name) for name in names]
    areas = {name: lef_area(name, lef) for name in names}
    for name in corners:
        corner(name)
    netlists = {}
    for one in cells:
        netlists[one["name"]] = pathlib.Path(extracted) / f"{one['name']}.spice"
        read_netlist(netlists[one["name"]], one["name"])

    # load index from the slowest corner
    limits = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {one["name"]: pool.submit(probe, one, netlists[one["name"]], pathlib.Path(build) / one["name"]) for one in cells}
        for name, future in futures.items():
            limits[name] = future.result()
            print(f"characterise: {name} load limits at {SLOWEST}: "
                  + ", ".join(f"{output} {load_top(*pair, SLEW_INDEX[-1] * 1e-9) * 1e15:.3g} fF" for output, pair in limits[name].items()),
                  flush=True)

    runs = []
    for one in cells:
        tops = {output: load_top(*pair, SLEW_INDEX[-1] * 1e-9) * 1e12 for output, pair in limits[one["name"]].items()}
        models_of = {output: Linear(*pair) for output, pair in limits[one["name"]].items()}
        for corner_name in corners:
            for position, pin in enumerate(one["inputs"]):
                points, indices = plan(one, pin, tops, models_of)
                run = Run(one, pin, corner_name, netlists[one["name"]], pathlib.Path(build) / one["name"] / f"{pin}_{corner_name}",
                          points, leakage=position == 0)
                runs.append((one, pin, corner_name, points, indices, run))
    planned = sum(len(run[3]) for run in runs)
    done = 0
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run.run): (one, pin, corner_name, points, indices) for one, pin, corner_name, points, indices, run in runs}
        for future in concurrent.futures.as_completed(futures):
            one, pin, corner_name, points, indices = futures[future]
            values = future.result()
            results[(one["name"], pin, corner_name)] = (points, indices, values)
            done += len(points)
            print(f"characterise: {one['name']} {pin} {corner_name}: {done}/{planned} points done, "
                  f"{time.time() - started:.0f} s", flush=True)

    written = []
    for corner_name in corners:
        chosen = corner(corner_name)
        vdd = chosen.vdd
        entries = []
        for one in cells:
            pins, leakage, timing, index_of = {}, {}, {}, {}
            for position, pin in enumerate(one["inputs"]):
                points, indices, values = results[(one["name"], pin, corner_name)]
                timing[pin] = tables(one, pin, points, values, vdd)
                index_of.update(indices)
                light = next(index for index, point in enumerate(points) if point["row"] == 2 and point["column"] == 0)
                pins[pin] = capacitance(points[light], values, light, vdd)
                if position == 0:
                    for number, state in enumerate(states(one["inputs"])):
                        leakage[tuple(sorted(state.items()))] = values[(len(points) + number, "leak")] * 1e9
            entries.append(liberty.Cell(name=one["name"], area=areas[one["name"]], inputs=one["inputs"],
                                        functions=one["functions"], capacitance=pins, timing=timing, loads=index_of,
                                        leakage=leakage, outputs=one["outputs"]))
        path = pathlib.Path(out) / f"abr__{corner_name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        conditions = {"vdd": chosen.vdd, "temp": chosen.temp}
        path.write_text(liberty.write(f"abr__{corner_name}", conditions, SLEW_INDEX, entries))
        written.append(path)
        print(f"characterise: wrote {path}", flush=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.characterise",
                                     description="characterise extracted cells with ngspice and write Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--extracted", default=str(spice.EXTRACTED))
    parser.add_argument("--out", default=str(ROOT / "build/lib"))
    parser.add_argument("--build", default=str(ROOT / "build/characterise"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--lef", default=str(ROOT / "lef"), help="folder of the abstracts that give each cell's area")
    args = parser.parse_args(argv)
    try:
        characterise(args.cells, args.corners, args.extracted, args.out, args.build, args.jobs, args.lef)
    except (spice.SpiceError, ValueError) as error:
        sys.exit(f"characterise: {error}")


if __name__ == "__main__":
    main()
