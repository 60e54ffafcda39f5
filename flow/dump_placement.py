import argparse
import json
import pathlib
import sys

from openroad import Design, Tech


def rect(box, scale):
    return [round(value / scale, 4) for value in (box.xMin(), box.yMin(), box.xMax(), box.yMax())]


def rows(block, scale):
    entries = []
    for row in block.getRows():
        site = row.getSite()
        x, y = row.getOrigin()
        entries.append({
            "name": row.getName(),
            "site": site.getName(),
            "origin": [round(x / scale, 4), round(y / scale, 4)],
            "orientation": row.getOrient(),
            "site_count": row.getSiteCount(),
            "site_width": round(site.getWidth() / scale, 4),
            "site_height": round(site.getHeight() / scale, 4),
        })
    return entries


def instances(block, scale):
    entries = []
    for inst in block.getInsts():
        master = inst.getMaster()
        site = master.getSite()
        x0, y0, x1, y1 = rect(inst.getBBox(), scale)
        entries.append({
            "name": inst.getName(),
            "master": master.getName(),
            "site": site.getName() if site else None,
            "x": x0,
            "y": y0,
            "width": round(x1 - x0, 4),
            "height": round(y1 - y0, 4),
            "orientation": inst.getOrient(),
            "status": inst.getPlacementStatus(),
        })
    return entries


def main(argv):
    parser = argparse.ArgumentParser(prog="openroad -python -exit flow/dump_placement.py",
                                     description="rows and instances of a placed database as JSON (um)")
    parser.add_argument("odb", type=pathlib.Path)
    parser.add_argument("json", type=pathlib.Path)
    args = parser.parse_args(argv)

    # database
    if not args.odb.is_file():
        sys.exit(f"dump_placement: no database at {args.odb}")
    # readDb crashes when the Tech behind the Design has been collected, so keep it in a name
    tech = Tech()
    design = Design(tech)
    try:
        design.readDb(str(args.odb))
    except RuntimeError as error:
        sys.exit(f"dump_placement: cannot read {args.odb}: {error}")
    block = design.getBlock()
    if block is None:
        sys.exit(f"dump_placement: {args.odb} holds no block")

    scale = block.getDbUnitsPerMicron()
    layout = {
        "block": block.getName(),
        "database": str(args.odb),
        "die": rect(block.getDieArea(), scale),
        "core": rect(block.getCoreArea(), scale),
        "rows": rows(block, scale),
        "instances": instances(block, scale),
    }
    if not layout["rows"]:
        sys.exit(f"dump_placement: {args.odb} has no rows, which only a floorplan or later stage has")

    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps(layout, indent=1) + "\n")
    sites = sorted({row["site"] for row in layout["rows"]})
    print(f"dump_placement: wrote {args.json} with {len(layout['rows'])} rows ({', '.join(sites)}) "
          f"and {len(layout['instances'])} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
