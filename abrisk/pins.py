import argparse
import dataclasses
import pathlib
import sys

from .library import ROOT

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
    """The macros of a LEF file, with pin and obstruction rectangles in nm as (layer, (x0, y0, x1, y1))."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PinError(f"LEF file {path} not found")
    macros, macro, pin, layer, section = {}, None, None, None, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]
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
    if not macros:
        raise PinError(f"{path} holds no MACRO")
    return macros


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
        self.width = rules["met1_width"]
        # met1 around an mcon: 30 nm on one pair of sides, 60 nm on the other
        self.pads = [(self.mcon + 2 * 30, self.mcon + 2 * 60), (self.mcon + 2 * 60, self.mcon + 2 * 30)]
        self.li_pitch, self.li_offset = grids["li1"]["pitch"], grids["li1"]["offset"]
        self.met1_pitch, self.met1_offset = grids["met1"]["pitch"], grids["met1"]["offset"]
        self.step = tech.grid["placement"][1]


def others_met1(macro, name):
    boxes = [box for layer, box in macro.obstructions if layer == "met1"]
    for other in macro.pins.values():
        if other.name != name:
            boxes += [box for layer, box in other.shapes if layer == "met1"]
    return boxes


def access_points(macro, pin, rules):
    """(x, y) in nm where an mcon on an li1 track lands on the pin and its met1 keeps clear of other nets."""
    blocking = others_met1(macro, pin.name)
    half = rules.mcon // 2
    points = []
    for layer, (x0, y0, x1, y1) in pin.shapes:
        if layer != "li1":
            continue
        first = -(-(x0 + half - rules.li_offset) // rules.li_pitch)
        for track in range(first, (x1 - half - rules.li_offset) // rules.li_pitch + 1):
            x = rules.li_offset + track * rules.li_pitch
            for y in range(y0 + half, y1 - half + 1, rules.step):
                for width, height in rules.pads:
                    pad = (x - width // 2, y - height // 2, x + width // 2, y + height // 2)
                    if all(gap(pad, box) >= rules.space for box in blocking):
                        points.append((x, y))
                        break
    return points


def covers_track(pin, rules):
    half = rules.mcon // 2
    for layer, (x0, _, x1, _) in pin.shapes:
        if layer == "li1":
            first = -(-(x0 + half - rules.li_offset) // rules.li_pitch)
            if rules.li_offset + first * rules.li_pitch <= x1 - half:
                return True
    return False


def problems(macro, rules):
    """What breaks the pin rule in one macro: a signal pin off li1, off the track grid, or with no free access."""
    found = []
    signals = [pin for pin in macro.pins.values() if pin.use in ("SIGNAL", "")]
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
            found.append(f"{macro.name}: pin {pin.name} has no track point where met1 keeps "
                         f"{rules.space / 1000:g} um from another net")
    return found


def free_tracks(macro, rules):
    """y (nm) of the horizontal met1 tracks that cross the whole cell clear of its met1."""
    boxes = others_met1(macro, None)
    free = []
    for track in range(0, macro.height // rules.met1_pitch + 1):
        y = rules.met1_offset + track * rules.met1_pitch
        if y > macro.height:
            break
        wire = (0, y - rules.width // 2, macro.width, y + rules.width // 2)
        if all(gap(wire, box) >= rules.space for box in boxes):
            free.append(y)
    return free


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every signal pin is on li1, on a track, and reachable "
                                                 "from met1")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    rules = Rules()
    failed = 0
    for path in args.lef:
        try:
            macros = read_lef(path)
        except PinError as error:
            print(f"pins: {error}")
            failed += 1
            continue
        for macro in macros.values():
            found = problems(macro, rules)
            tracks = free_tracks(macro, rules)
            print(f"{macro.name}: {'pass' if not found else 'FAIL'}, {len(tracks)} free met1 tracks")
            for line in found:
                print(f"  {line}")
            failed += bool(found)
    if failed:
        sys.exit(f"pins: {failed} of {len(args.lef)} files break the pin rule")


if __name__ == "__main__":
    main()
