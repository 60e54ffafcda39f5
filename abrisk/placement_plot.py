import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot
from matplotlib.patches import Patch, Rectangle

LIBRARY_SITE = "abr_dbl"
LIBRARY_PREFIX = "abr_"
NEUTRAL = re.compile(r"__(tapvpwrvgnd|tapvgnd|tap|fill|decap)_")

# colours
CORE = "#404040"
HD_SHADES = ("#eef2f7", "#dce4ee")
HD_EDGE = "#a9b8ca"
DOUBLE_EDGE = "#e66100"
LIBRARY_FILL = "#b2182b"
KIT_FILL = "#2c7fb8"
NEUTRAL_FILL = "#bdbdbd"

WIDTH_PX = 1000
HEIGHT_PX = 820
DPI = 100
# plot box (left, bottom, width, height) with the legend to its right
AXES_BOX = (0.06, 0.07, 0.70, 0.88)

ROW_NUMBERS = ("site_count", "site_width", "site_height")
INSTANCE_NUMBERS = ("x", "y", "width", "height")
INSTANCE_NAMES = ("name", "master", "status")
UNPLACED = ("NONE", "UNPLACED")


class PlacementError(ValueError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_point(value, size=2):
    return isinstance(value, list) and len(value) == size and all(is_number(item) for item in value)


def check_entry(path, label, entry, numbers, names):
    if not isinstance(entry, dict):
        raise PlacementError(f"{path}: {label} is a {type(entry).__name__}, expected an object")
    wrong = [key for key in numbers if not is_number(entry.get(key))]
    wrong += [key for key in names if not isinstance(entry.get(key), str)]
    if wrong:
        raise PlacementError(f"{path}: {label} has no valid {', '.join(wrong)}")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlacementError(f"no placement file at {path} (flow/dump_placement.py writes one)")
    try:
        layout = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlacementError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(layout, dict):
        raise PlacementError(f"{path} holds a {type(layout).__name__}, expected an object with rows and instances")

    if not is_point(layout.get("core"), 4):
        raise PlacementError(f"{path}: 'core' must be four numbers (x0, y0, x1, y1 in um)")
    rows = layout.get("rows")
    if not isinstance(rows, list) or not rows:
        raise PlacementError(f"{path} has no rows")
    instances = layout.get("instances", [])
    if not isinstance(instances, list):
        raise PlacementError(f"{path}: 'instances' must be a list")

    for index, row in enumerate(rows):
        check_entry(path, f"row {index}", row, ROW_NUMBERS, ("site",))
        if not is_point(row.get("origin")):
            raise PlacementError(f"{path}: row {index} has no valid origin (x, y in um)")
    for index, instance in enumerate(instances):
        check_entry(path, f"instance {index}", instance, INSTANCE_NUMBERS, INSTANCE_NAMES)
    return layout


def kind(instance):
    if instance["master"].startswith(LIBRARY_PREFIX):
        return "library"
    if instance["name"].startswith("slot_") or NEUTRAL.search(instance["master"]):
        return "neutral"
    return "kit"


def row_box(row):
    x, y = row["origin"]
    return x, y, row["site_count"] * row["site_width"], row["site_height"]


def draw(layout, png, title=None):
    figure = pyplot.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    axes = figure.add_axes(AXES_BOX)
    axes.set_anchor("W")

    # hd rows, in alternating shades from the bottom
    hd_rows = sorted((row for row in layout["rows"] if row["site"] != LIBRARY_SITE), key=lambda row: row["origin"][1])
    for index, row in enumerate(hd_rows):
        x, y, width, height = row_box(row)
        axes.add_patch(Rectangle((x, y), width, height, facecolor=HD_SHADES[index % 2], edgecolor=HD_EDGE,
                                 linewidth=0.4, zorder=1))

    # cells
    fills = {"library": LIBRARY_FILL, "kit": KIT_FILL, "neutral": NEUTRAL_FILL}
    counts = {"library": 0, "kit": 0, "neutral": 0}
    for instance in layout.get("instances", []):
        if instance["status"] in UNPLACED:
            continue
        group = kind(instance)
        counts[group] += 1
        axes.add_patch(Rectangle((instance["x"], instance["y"]), instance["width"], instance["height"],
                                 facecolor=fills[group], edgecolor="white", linewidth=0.3,
                                 zorder=4 if group == "library" else 2))
        if group == "library":
            axes.text(instance["x"] + instance["width"] / 2, instance["y"] + instance["height"] / 2, instance["name"],
                      rotation=90, ha="center", va="center", fontsize=8, color="white", zorder=5)

    # abr_dbl rows above the cells, so that fill cells cannot hide them
    double_rows = [row for row in layout["rows"] if row["site"] == LIBRARY_SITE]
    for row in double_rows:
        x, y, width, height = row_box(row)
        axes.add_patch(Rectangle((x, y), width, height, facecolor="none", edgecolor=DOUBLE_EDGE,
                                 linewidth=1.4, zorder=3))

    # core
    x0, y0, x1, y1 = layout["core"]
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="none", edgecolor=CORE,
                             linewidth=1.0, linestyle="--", zorder=6))

    hd_sites = sorted({row["site"] for row in hd_rows})
    legend = [
        Patch(facecolor="none", edgecolor=CORE, linestyle="--", label="core"),
        Patch(facecolor=HD_SHADES[1], edgecolor=HD_EDGE, label=f"{'/'.join(hd_sites) or 'hd'} rows ({len(hd_rows)})"),
        Patch(facecolor="none", edgecolor=DOUBLE_EDGE, linewidth=1.4, label=f"{LIBRARY_SITE} rows ({len(double_rows)})"),
        Patch(facecolor=LIBRARY_FILL, label=f"abr_ cells ({counts['library']})"),
        Patch(facecolor=KIT_FILL, label=f"kit cells ({counts['kit']})"),
        Patch(facecolor=NEUTRAL_FILL, label=f"slots, taps and fills ({counts['neutral']})"),
    ]
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=9, frameon=False)

    # the view is the core, because the die margin only holds pins
    margin = 0.02 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    if title is None:
        database = pathlib.Path(layout.get("database", "")).name or "unknown database"
        title = f"{layout.get('block', 'block')} placement, {database}"
    axes.set_title(title)

    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.placement_plot",
                                     description="picture of the rows and cells of a placed block")
    parser.add_argument("json", type=pathlib.Path, help="output of flow/dump_placement.py")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        layout = load(args.json)
    except PlacementError as error:
        sys.exit(f"placement_plot: {error}")
    png = draw(layout, args.png, args.title)
    print(f"placement_plot: wrote {png} ({png.stat().st_size // 1024} KB)")


if __name__ == "__main__":
    main()
