import argparse
import sys

import gdstk

# metal layers of sky130: (drawing, pin) datatypes
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DRAWING, PIN = 20, 16


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the flow's pin shapes onto the drawing layers of a GDS")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    library = gdstk.read_gds(args.source)
    cells = {cell.name: cell for cell in library.cells}
    if args.top not in cells:
        sys.exit(f"pin_shapes: {args.source} has no cell {args.top}")
    top = cells[args.top]
    # the flow writes port shapes on the pin datatype only, so the routed wire ends short of its label
    copied = [polygon.copy() for polygon in top.polygons if polygon.layer in METALS and polygon.datatype == PIN]
    for polygon in copied:
        polygon.datatype = DRAWING
    top.add(*copied)
    library.write_gds(args.target)
    print(f"pin_shapes: {len(copied)} pin shapes of {args.top} copied to drawing in {args.target}")


if __name__ == "__main__":
    main()
