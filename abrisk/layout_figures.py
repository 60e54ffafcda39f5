import argparse
import dataclasses
import math
import pathlib
import sys

import gdstk
import numpy as np
from matplotlib.path import Path
from scipy import ndimage, sparse
from scipy.sparse import csgraph

from .library import ROOT

sys.path.insert(0, str(ROOT))

from tech import Tech  # noqa: E402

# raster step (nm); the layouts are drawn on the 5 nm grid, so the raster is exact for them
STEP = 5


class FigureError(ValueError):
    pass


@dataclasses.dataclass
class Gate:
    x: float
    y: float
    width: float
    run: float
    shared: bool


@dataclasses.dataclass
class Figures:
    cell: str
    area: float
    gates: list

    @property
    def gate_width(self):
        return sum(gate.width for gate in self.gates)

    @property
    def density(self):
        return self.gate_width / self.area

    @property
    def longest(self):
        return max(self.gates, key=lambda gate: gate.run)

    def over(self, limit, shared_limit=math.inf):
        """Gates whose poly run passes limit (um), or shared_limit in a column shared by both halves."""
        return [gate for gate in self.gates if gate.run > (shared_limit if gate.shared else limit)]


def read_cell(path, name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"GDS file {path} not found")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise FigureError(f"{path} is not a readable GDS file ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise FigureError(f"{path} holds {len(tops)} top cells; name the one to measure")
        return tops[0], library.unit / 1e-9
    if name not in cells:
        raise FigureError(f"{path} holds no cell {name}")
    return cells[name], library.unit / 1e-9


def polygons(cell, scale, pair):
    layer, datatype = pair
    return [np.round(polygon.points * scale, 3)
            for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None,
                                             layer=layer, datatype=datatype)]


class Raster:
    """Pixels of STEP nm over a window of the cell; a pixel belongs to a shape when its centre lies inside."""

    def __init__(self, shapes):
        points = np.concatenate(shapes)
        self.x0 = math.floor(points[:, 0].min() / STEP) * STEP - STEP
        self.y0 = math.floor(points[:, 1].min() / STEP) * STEP - STEP
        self.columns = math.ceil((points[:, 0].max() - self.x0) / STEP) + 1
        self.rows = math.ceil((points[:, 1].max() - self.y0) / STEP) + 1

    def index(self, value, origin):
        return math.ceil((value - origin) / STEP - 0.5)

    def mask(self, shapes):
        mask = np.zeros((self.rows, self.columns), bool)
        for points in shapes:
            (x0, y0), (x1, y1) = points.min(axis=0), points.max(axis=0)
            c0, c1 = self.index(x0, self.x0), self.index(x1, self.x0)
            r0, r1 = self.index(y0, self.y0), self.index(y1, self.y0)
            if len(points) == 4 and all(a[0] == b[0] or a[1] == b[1] for a, b in zip(points, np.roll(points, 1, 0))):
                mask[r0:r1, c0:c1] = True
                continue
            xs = self.x0 + (np.arange(c0, c1) + 0.5) * STEP
            ys = self.y0 + (np.arange(r0, r1) + 0.5) * STEP
            grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
            inside = Path(points).contains_points(grid).reshape(len(ys), len(xs))
            mask[r0:r1, c0:c1] |= inside
        return mask

    def centre(self, rows, columns):
        return (self.x0 + (columns.mean() + 0.5) * STEP) / 1000, (self.y0 + (rows.mean() + 0.5) * STEP) / 1000


def distances(poly, sources):
    """Distance (nm) along poly from the nearest source pixel to every poly pixel, in steps of 8 directions."""
    index = np.full(poly.shape, -1)
    index[poly] = np.arange(poly.sum())
    starts, ends, weights = [], [], []
    for dy, dx in ((0, 1), (1, 0), (1, 1), (1, -1)):
        here = poly[:poly.shape[0] - dy, max(0, -dx):poly.shape[1] - max(0, dx)]
        there = poly[dy:, max(0, dx):poly.shape[1] + min(0, dx)]
        both = here & there
        if dy and dx:
            # a diagonal step must not cut a corner of the poly
            both &= poly[:poly.shape[0] - dy, max(0, dx):poly.shape[1] + min(0, dx)]
            both &= poly[dy:, max(0, -dx):poly.shape[1] - max(0, dx)]
        rows, columns = np.nonzero(both)
        starts.append(index[rows, columns + max(0, -dx)])
        ends.append(index[rows + dy, columns + max(0, dx)])
        weights.append(np.full(len(rows), STEP * (math.sqrt(2) if dy and dx else 1)))
    count = int(poly.sum())
    graph = sparse.coo_matrix((np.concatenate(weights), (np.concatenate(starts), np.concatenate(ends))),
                              shape=(count, count)).tocsr()
    first = index[sources & poly]
    result = np.full(poly.shape, np.inf)
    if len(first):
        result[poly] = csgraph.dijkstra(graph, directed=False, indices=first, min_only=True)
    return result


def measure(path, name=None, boundary="drawing", tech=None):
    """Area, gates and poly runs of one cell of a GDS file."""
    tech = tech or Tech()
    cell, scale = read_cell(path, name)
    shapes = {layer: polygons(cell, scale, tech.gds(layer)) for layer in ("poly", "diff", "licon")}
    edge = polygons(cell, scale, tech.gds("prBoundary", boundary))
    if not edge:
        raise FigureError(f"{cell.name} has no prBoundary on {'/'.join(map(str, tech.gds('prBoundary', boundary)))}")
    merged = gdstk.boolean([gdstk.Polygon(points) for points in edge], [], "or")
    area = sum(polygon.area() for polygon in merged) / 1e6
    if not shapes["poly"] or not shapes["diff"]:
        raise FigureError(f"{cell.name} has no gates (poly {len(shapes['poly'])}, diff {len(shapes['diff'])} shapes)")

    # layers on one raster
    raster = Raster(shapes["poly"] + shapes["diff"] + shapes["licon"])
    poly, diff, licon = (raster.mask(shapes[layer]) for layer in ("poly", "diff", "licon"))
    channel = poly & diff
    terminal = diff & ~poly
    contact = licon & poly & ~diff

    # gates and their widths: the channel edges against source and drain, two per unit of width
    gates, count = ndimage.label(channel)
    if not count:
        raise FigureError(f"{cell.name} has no poly over diffusion")
    sides = np.zeros(count + 1)
    for axis in (0, 1):
        low = [slice(None)] * 2
        high = [slice(None)] * 2
        low[axis], high[axis] = slice(None, -1), slice(1, None)
        for one, other in ((tuple(low), tuple(high)), (tuple(high), tuple(low))):
            touching = channel[one] & terminal[other]
            sides += np.bincount(gates[one][touching], minlength=count + 1)
    widths = sides * STEP / 2

    # runs along poly from the nearest poly contact
    reach = distances(poly, contact)
    lines, _ = ndimage.label(poly)
    half = tech.row["half"]
    found = []
    for label, box in enumerate(ndimage.find_objects(gates), 1):
        rows, columns = np.nonzero(gates[box] == label)
        rows, columns = rows + box[0].start, columns + box[1].start
        x, y = raster.centre(rows, columns)
        run = reach[rows, columns].max()
        if not np.isfinite(run):
            raise FigureError(f"{cell.name}: the gate at ({x:.3f}, {y:.3f}) um has no poly contact on its poly")
        found.append((label, x, y, widths[label] / 1000, run / 1000, lines[rows[0], columns[0]]))

    # a poly line with gates on both sides of the middle rail is a column shared by both halves
    halves = {}
    for _, _, y, _, _, line in found:
        halves.setdefault(line, set()).add(y * 1000 > half)
    result = [Gate(x, y, width, run, len(halves[line]) == 2) for _, x, y, width, run, line in found]
    return Figures(cell.name, area, result)


def past_limit(figures, limit, shared_limit=math.inf):
    """Plain words on the gates past the poly run limits, or an empty string."""
    words = []
    for shared, bound in ((False, limit), (True, shared_limit)):
        over = [gate for gate in figures.over(limit, shared_limit) if gate.shared == shared]
        if over:
            words.append(f"PAST THE {bound:g} um LIMIT{' OF SHARED COLUMNS' if shared else ''}: {len(over)} "
                         f"gate{'s' * (len(over) != 1)}, worst {max(gate.run for gate in over):.3f} um")
    return ", ".join(words)


def limits(tech):
    """The poly run limits (um) outside and inside a column shared by both halves."""
    return tech.library["poly_run_max"] / 1000, tech.library["shared_run_max"] / 1000


def summary(figures, limit, shared_limit=math.inf):
    longest = figures.longest
    text = (f"{figures.cell}: area {figures.area:.2f} um2, gate width {figures.gate_width:.2f} um, "
            f"{figures.density:.3f} um/um2, longest poly run {longest.run:.3f} um at ({longest.x:.3f}, {longest.y:.3f})"
            f"{' in a shared column' if longest.shared else ''}")
    past = past_limit(figures, limit, shared_limit)
    return f"{text}, {past}" if past else text


def main(argv=None):
    parser = argparse.ArgumentParser(description="area, gate width per um2 and longest poly run from a contact of "
                                                 "cells in GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", action="append", help="cell to measure (repeatable); the top cell by default")
    parser.add_argument("--boundary", default="drawing", choices=["drawing", "outline"],
                        help="prBoundary purpose that gives the area; the kit's cells carry theirs on outline (236/0)")
    parser.add_argument("--fail-past-limit", action="store_true",
                        help="fail when a gate passes the poly run limit, or that of a shared column")
    args = parser.parse_args(argv)
    tech = Tech()
    limit, shared_limit = limits(tech)
    past = 0
    for name in args.cell or [None]:
        try:
            figures = measure(args.gds, name, args.boundary, tech)
        except FigureError as error:
            sys.exit(f"layout_figures: {error}")
        print(summary(figures, limit, shared_limit))
        past += bool(figures.over(limit, shared_limit))
    if past and args.fail_past_limit:
        sys.exit(f"layout_figures: {past} cells have gates past the poly run limit of {limit:g} um")


if __name__ == "__main__":
    main()
