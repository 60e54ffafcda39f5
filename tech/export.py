import gdstk
import numpy as np
import laygo2.object.physical as physical
import laygo2.util.transform as transform


def _placed(xy, origin, orientation):
    corners = origin + np.dot(np.asarray(xy), transform.Mt(orientation).T)
    return np.sort(corners, axis=0)


def _rect(cell, tech, box, layer, purpose):
    number, datatype = tech.gds(layer, purpose)
    (x0, y0), (x1, y1) = box / 1000.0
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} shape at {box.tolist()}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def _elements(obj):
    if isinstance(obj, physical.VirtualInstance):
        for element in obj.native_elements.values():
            yield element, obj.xy, obj.transform
    else:
        yield obj, np.array([0, 0]), "R0"


def write_gds(design, tech, path, cellname):
    """Flat GDS of a laygo2 design: drawn shapes, pin shapes and their labels, in um with 1 nm resolution."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(cellname)
    for _, obj in design.items():
        for element, origin, orientation in _elements(obj):
            if isinstance(element, physical.Pin):
                if obj is not element:
                    continue
                box = _placed(element.xy, origin, orientation)
                _rect(cell, tech, box, element.layer[0], "pin")
                number, datatype = tech.gds(element.layer[0], "label")
                centre = box.mean(axis=0) / 1000.0
                cell.add(gdstk.Label(element.netname, tuple(centre), layer=number, texttype=datatype))
            elif isinstance(element, physical.Rect):
                _rect(cell, tech, _placed(element.xy, origin, orientation), element.layer[0], element.layer[1])
    library.write_gds(str(path))
    return path
