import pathlib

import numpy as np
import yaml
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

DEFAULT = pathlib.Path(__file__).with_name("sky130.yaml")

SECTIONS = {
    "layers": ["nwell", "pwell", "diff", "poly", "licon", "npc", "nsdm", "psdm", "hvtp", "li1", "mcon", "met1",
               "via", "met2", "areaid_sc", "prBoundary"],
    "rules": ["diff_width", "diff_space", "diff_licon_enclosure", "diff_licon_enclosure_end", "poly_width", "poly_space", "poly_endcap",
              "poly_diff_space", "licon_size", "licon_space", "licon_gate_space", "licon_poly_enclosure",
              "licon_poly_enclosure_end", "poly_licon_diff_space", "npc_licon_enclosure", "licon_npc_space", "li_width", "li_space",
              "li_licon_enclosure_end", "li_area", "mcon_size", "met1_mcon_enclosure", "met1_mcon_enclosure_end",
              "met1_width", "met1_space",
              "implant_diff_enclosure", "nwell_pdiff_enclosure", "nwell_ndiff_space"],
    "row": ["site", "site_width", "height", "half", "rail_met1_width", "rail_li1_width", "rail_mcon_pitch", "nwell",
            "nwell_overhang", "nsdm", "psdm", "hvtp", "npc", "nmos_band", "pmos_band", "gate_contact"],
    "grids": ["placement", "li1", "met1", "met2"],
    "library": ["pin_access_points", "poly_run_max", "shared_run_max"],
    "resistance": ["poly_sheet", "poly_contact"],
}


class TechError(ValueError):
    pass


def snap(value, pitch, mode="nearest"):
    """Integer nm on a grid of pitch nm."""
    if mode == "up":
        return -(-value // pitch) * pitch
    if mode == "down":
        return value // pitch * pitch
    if mode == "nearest":
        return (value + pitch // 2) // pitch * pitch
    raise TechError(f"unknown snap mode '{mode}'")


class Tech:
    def __init__(self, path=DEFAULT):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise TechError(f"technology file {self.path} not found")
        try:
            data = yaml.safe_load(self.path.read_text())
        except yaml.YAMLError as error:
            raise TechError(f"technology file {self.path} is not valid YAML: {error}") from None
        if not isinstance(data, dict):
            raise TechError(f"technology file {self.path} holds no mapping")
        for section, keys in SECTIONS.items():
            if not isinstance(data.get(section), dict):
                raise TechError(f"technology file {self.path} lacks section '{section}'")
            missing = [key for key in keys if key not in data[section]]
            if missing:
                raise TechError(f"technology file {self.path}, section '{section}', lacks {', '.join(missing)}")
        for section in ("rules", "library"):
            for key, value in data[section].items():
                if not isinstance(value, int) or value <= 0:
                    raise TechError(f"rule '{key}' must be a positive whole number, not {value!r}")
        for key, value in data["resistance"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise TechError(f"resistance '{key}' must be a positive number, not {value!r}")
        for name, purposes in data["layers"].items():
            for purpose, pair in purposes.items():
                if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) and 0 <= n < 256 for n in pair)):
                    raise TechError(f"layer {name}/{purpose} must be [layer, datatype], not {pair!r}")
        self.name = data.get("name", self.path.stem)
        self.layers = data["layers"]
        self.rules = data["rules"]
        self.row = data["row"]
        self.grid = data["grids"]
        self.library = data["library"]
        self.resistance = data["resistance"]
        self.placement_grid = self._placement_grid()
        self.routing_grids = {layer: self._routing_grid(layer) for layer in ("li1", "met1", "met2")}

    def gds(self, layer, purpose="drawing"):
        try:
            return tuple(self.layers[layer][purpose])
        except KeyError:
            raise TechError(f"layer {layer}/{purpose} is not in {self.path}") from None

    def on_grid(self, value, pitch, what):
        if value % pitch:
            raise TechError(f"{what} at {value} nm is off the {pitch} nm grid (nearest {snap(value, pitch)} nm)")
        return value

    def mirror(self, band):
        """A lower-half band and its mirror about the middle rail, as one band."""
        half = self.row["half"]
        low, high = band
        return [low, 2 * half - low] if high >= half else None

    def _placement_grid(self):
        x, y = self.grid["placement"]
        return PlacementGrid(name="abr_placement", vgrid=OneDimGrid(name="x", scope=[0, x], elements=[0]),
                             hgrid=OneDimGrid(name="y", scope=[0, y], elements=[0]))

    def _routing_grid(self, layer):
        spec = self.grid[layer]
        height = self.row["height"]
        tracks = OneDimGrid(name=f"{layer}_x", scope=[0, spec["pitch"]], elements=[spec["offset"]])
        rows = OneDimGrid(name=f"{layer}_y", scope=[0, height], elements=[0])
        drawing = [layer, "drawing"]
        pin = [layer, "pin"]
        return RoutingGrid(
            name=f"abr_{layer}", vgrid=tracks, hgrid=rows,
            vwidth=CircularMapping([spec["width"]]), hwidth=CircularMapping([spec["width"]]),
            vextension=CircularMapping([0]), hextension=CircularMapping([0]),
            vlayer=CircularMapping([drawing], dtype=object), hlayer=CircularMapping([drawing], dtype=object),
            pin_vlayer=CircularMapping([pin], dtype=object), pin_hlayer=CircularMapping([pin], dtype=object),
            viamap=CircularMappingArray(elements=np.array([[None]]), dtype=object),
            primary_grid="vertical")
