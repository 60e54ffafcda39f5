import argparse
import dataclasses
import pathlib
import sys

from .library import ROOT
from .text import read_text

sys.path.insert(0, str(ROOT))

from tech import Tech  # noqa: E402

# LEF statements that carry nothing the pin rule reads
IGNORED = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "CLASS", "FOREIGN", "ORIGIN", "SYMMETRY",
           "SITE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "PROPERTY"}


class PinError(ValueError):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Library:
    path: pathlib.Path
    macros: dict = dataclasses.field(default_factory=dict)
    sites: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = dataclasses.field(default_factory=dict)
    obstructions: list = dataclasses.field(default_factory=list)


def nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise PinError(f"{where}: '{text}' is not a number") from None


def read_lef(path):
    """The macros and sites of a LEF file, with pin and obstruction rectangles in nm as (layer, (x0, y0, x1, y1))."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PinError(f"LEF file {path} not found")
    text = read_text(path, "LEF file", "LEF", PinError)
    library = Library(path)
    macros = library.macros
    macro, pin, layer, section, site = None, None, None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if site is not None:
            if key == "END" and words[1:] == [site]:
                site = None
            elif key not in ("CLASS", "SYMMETRY", "SIZE"):
                raise PinError(f"{where}: cannot read '{raw.strip()}' in site {site}")
            continue
        if macro is None and key == "SITE" and len(words) == 2:
            site = words[1]
            library.sites.append(site)
            continue
        if key in IGNORED:
            continue
        if key == "MACRO" and len(words) == 2:
            macro = macros[words[1]] = Macro(words[1])
        elif macro is None:
            if key == "END" and words[1:] == ["LIBRARY"]:
                continue
            raise PinError(f"{where}: '{raw.strip()}' stands outside a MACRO")
        elif key == "SIZE" and len(words) == 4 and words[2] == "BY":
            macro.width, macro.height = nm(words[1], where), nm(words[3], where)
        elif key == "PIN" and len(words) == 2:
            pin = macro.pins[words[1]] = Pin(words[1])
            section, layer = "pin", None
        elif key == "DIRECTION" and pin is not None and len(words) == 2:
            pin.direction = words[1]
        elif key == "USE" and pin is not None and len(words) == 2:
            pin.use = words[1]
        elif key == "PORT" and section == "pin":
            layer = None
        elif key == "OBS":
            section, layer = "obs", None
        elif key == "LAYER" and len(words) == 2 and section in ("pin", "obs"):
            layer = words[1]
        elif key == "RECT" and len(words) == 5 and layer is not None:
            x0, y0, x1, y1 = (nm(word, where) for word in words[1:])
            if x1 <= x0 or y1 <= y0:
                raise PinError(f"{where}: empty rectangle")
            box = (layer, (x0, y0, x1, y1))
            (pin.shapes if section == "pin" else macro.obstructions).append(box)
        elif key == "END":
            if len(words) == 1:
                layer = None
                if section == "obs":
                    section = None
            elif pin is not None and words[1] == pin.name:
                pin, section, layer = None, None, None
            elif words[1] == macro.name:
                if not macro.width or not macro.height:
                    raise PinError(f"{where}: macro {macro.name} has no SIZE")
                macro = None
            else:
                raise PinError(f"{where}: unexpected '{raw.strip()}'")
        else:
            raise PinError(f"{where}: cannot read '{raw.strip()}'")
    if macro is not None:
        raise PinError(f"{path}: macro {macro.name} is not closed")
    if site is not None:
        raise PinError(f"{path}: site {site} is not closed")
    if not macros and not library.sites:
        raise PinError(f"{path} holds no MACRO")
    return library


def gap(a, b):
    """Least distance between two boxes, corner to corner (0 where they touch or overlap)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class Rules:
    def __init__(self, tech=None):
        tech = tech or Tech()
        rules, grids = tech.rules, tech.grid
        self.mcon = rules["mcon_size"]
        self.space = rules["met1_space"]
        self.li_space = rules["li_space"]
        self.width = rules["met1_width"]
        side, end = rules["met1_mcon_enclosure"], rules["met1_mcon_enclosure_end"]
        self.pads = [(self.mcon + 2 * side, self.mcon + 2 * end), (self.mcon + 2 * end, self.mcon + 2 * side)]
        self.li_pitch, self.li_offset = grids["li1"]["pitch"], grids["li1"]["offset"]
        self.met1_pitch, self.met1_offset = grids["met1"]["pitch"], grids["met1"]["offset"]
        self.step = tech.grid["placement"][1]
        self.least_access = tech.library["pin_access_points"]


def blocking(macro, name, layer):
    """Boxes on layer that an access point of pin name keeps clear of: every obstruction, which holds the rest of the
    pin's own net in a LEF written with -pinonly, and the shapes of every other pin."""
    boxes = [box for one, box in macro.obstructions if one == layer]
    for other in macro.pins.values():
        if other.name != name:
            boxes += [box for one, box in other.shapes if one == layer]
    return boxes


def landing_clear(x, y, met1, rules):
    """Whether the met1 around an mcon at (x, y), in either orientation, keeps its spacing to every met1 box."""
    for width, height in rules.pads:
        pad = (x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        if all(gap(pad, box) >= rules.space for box in met1):
            return True
    return False


def clear(x, y, obstacles, rules):
    """Whether an mcon at (x, y) keeps its spacing to the li1 boxes and its met1 landing to the met1 boxes."""
    half = rules.mcon // 2
    mcon = (x - half, y - half, x + half, y + half)
    if any(gap(mcon, box) < rules.li_space for box in obstacles["li1"]):
        return False
    return landing_clear(x, y, obstacles["met1"], rules)


def obstacles_of(macro, pin):
    return {layer: blocking(macro, pin.name, layer) for layer in ("li1", "met1")}


def access_points(macro, pin, rules):
    """(x, y) in nm where an mcon on an li1 track lands on the pin and keeps clear of the obstructions."""
    obstacles = obstacles_of(macro, pin)
    half = rules.mcon // 2
    points = []
    for layer, (x0, y0, x1, y1) in pin.shapes:
        if layer != "li1":
            continue
        first = -(-(x0 + half - rules.li_offset) // rules.li_pitch)
        for track in range(first, (x1 - half - rules.li_offset) // rules.li_pitch + 1):
            x = rules.li_offset + track * rules.li_pitch
            for y in range(y0 + half, y1 - half + 1, rules.step):
                if clear(x, y, obstacles, rules):
                    points.append((x, y))
    return points


def inside(box, boxes):
    """Whether box lies inside the union of boxes."""
    xs = sorted({box[0], box[2]} | {edge for one in boxes for edge in (one[0], one[2]) if box[0] < edge < box[2]})
    ys = sorted({box[1], box[3]} | {edge for one in boxes for edge in (one[1], one[3]) if box[1] < edge < box[3]})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            x, y = (left + right) / 2, (bottom + top) / 2
            if not any(one[0] < x < one[2] and one[1] < y < one[3] for one in boxes):
                return False
    return True


def on_grid(low, high, offset, pitch):
    """Grid lines (offset + k pitch) from low to high."""
    first = -(-(low - offset) // pitch)
    return [offset + track * pitch for track in range(first, (high - offset) // pitch + 1)]


def crossings(macro, pin, rules):
    """(x, y) in nm of the hd track crossings where a whole mcon lies on the pin's li1 and keeps clear of the
    obstructions."""
    li1 = [box for layer, box in pin.shapes if layer == "li1"]
    if not li1:
        return []
    obstacles = obstacles_of(macro, pin)
    half = rules.mcon // 2
    x0, y0 = min(box[0] for box in li1), min(box[1] for box in li1)
    x1, y1 = max(box[2] for box in li1), max(box[3] for box in li1)
    points = []
    for x in on_grid(x0 + half, x1 - half, rules.li_offset, rules.li_pitch):
        for y in on_grid(y0 + half, y1 - half, rules.met1_offset, rules.met1_pitch):
            if inside((x - half, y - half, x + half, y + half), li1) and clear(x, y, obstacles, rules):
                points.append((x, y))
    return points


def covers_track(pin, rules):
    half = rules.mcon // 2
    for layer, (x0, _, x1, _) in pin.shapes:
        if layer == "li1":
            first = -(-(x0 + half - rules.li_offset) // rules.li_pitch)
            if rules.li_offset + first * rules.li_pitch <= x1 - half:
                return True
    return False


def signal_pins(macro):
    return [pin for pin in macro.pins.values() if pin.use in ("SIGNAL", "")]


def track_problems(macro, rules):
    """Signal pins off li1, off the li1 tracks, or with no track point that met1 can reach."""
    found = []
    signals = signal_pins(macro)
    if not signals:
        found.append(f"{macro.name} has no signal pin")
    for pin in signals:
        layers = sorted({layer for layer, _ in pin.shapes})
        if not layers:
            found.append(f"{macro.name}: pin {pin.name} has no shape")
        elif layers != ["li1"]:
            found.append(f"{macro.name}: pin {pin.name} is on {', '.join(layers)}, not on li1 alone")
        elif not covers_track(pin, rules):
            found.append(f"{macro.name}: pin {pin.name} covers no li1 track (x = {rules.li_offset / 1000:g} + "
                         f"{rules.li_pitch / 1000:g} k um) with room for an mcon")
        elif not access_points(macro, pin, rules):
            found.append(f"{macro.name}: pin {pin.name} has no track point clear of the obstructions (mcon "
                         f"{rules.li_space / 1000:g} um from li1, its met1 {rules.space / 1000:g} um from met1)")
    return found


def access_problems(macro, rules):
    """li1 signal pins with fewer access points on the track crossings than the rule asks."""
    found = []
    for pin in signal_pins(macro):
        if sorted({layer for layer, _ in pin.shapes}) != ["li1"]:
            continue
        count = len(crossings(macro, pin, rules))
        if count < rules.least_access:
            found.append(f"{macro.name}: pin {pin.name} has {count} of {rules.least_access} access points on the track "
                         f"crossings (x = {rules.li_offset / 1000:g} + {rules.li_pitch / 1000:g} k, y = "
                         f"{rules.met1_offset / 1000:g} + {rules.met1_pitch / 1000:g} k um)")
    return found


def problems(macro, rules):
    """Everything that breaks the pin rule in one macro."""
    return track_problems(macro, rules) + access_problems(macro, rules)


def access_counts(macro, rules):
    """{pin: number of access points on the track crossings} of every signal pin."""
    return {pin.name: len(crossings(macro, pin, rules)) for pin in signal_pins(macro)}


def free_tracks(macro, rules):
    """y (nm) of the horizontal met1 tracks that cross the whole cell clear of its met1."""
    boxes = blocking(macro, None, "met1")
    free = []
    for track in range(0, macro.height // rules.met1_pitch + 1):
        y = rules.met1_offset + track * rules.met1_pitch
        if y > macro.height:
            break
        wire = (0, y - rules.width // 2, macro.width, y + rules.width // 2)
        if all(gap(wire, box) >= rules.space for box in boxes):
            free.append(y)
    return free


def report(library, rules, names=None):
    """Lines of the pin rule's report on one LEF file, and whether the file breaks the rule."""
    macros = [macro for name, macro in library.macros.items() if names is None or name in names]
    if not library.macros and names is None:
        return [f"{library.path}: holds site {', '.join(library.sites)} and no macro, so no pin to check"], False
    if not macros:
        return [f"{library.path}: FAIL, holds none of {', '.join(names)}"], True
    lines, broken = [], False
    for macro in macros:
        found = problems(macro, rules)
        counts = ", ".join(f"{name} {count}" for name, count in access_counts(macro, rules).items())
        lines.append(f"{macro.name}: {'pass' if not found else 'FAIL'}, {len(free_tracks(macro, rules))} free met1 "
                     f"tracks, access points {counts or 'none'}")
        lines += [f"  {line}" for line in found]
        broken = broken or bool(found)
    return lines, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every signal pin is on li1, on a track, reachable "
                                                 "from met1 and has its access points on the track crossings")
    parser.add_argument("lef", nargs="+")
    parser.add_argument("--macro", action="append", help="check only this macro (repeatable)")
    args = parser.parse_args(argv)
    rules = Rules()
    failed = 0
    for path in args.lef:
        try:
            library = read_lef(path)
        except PinError as error:
            print(f"pins: {error}")
            failed += 1
            continue
        lines, broken = report(library, rules, args.macro)
        print("\n".join(lines))
        failed += broken
    if failed:
        sys.exit(f"pins: {failed} of {len(args.lef)} files break the pin rule")


if __name__ == "__main__":
    main()
