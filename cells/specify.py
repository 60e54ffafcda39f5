import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abrisk.liberty import LibertyError, read  # noqa: E402

LIBERTY = ROOT / "lib/abr__tt_025C_1v80.lib"
# the entry behind every delay: fourth input slew (0.1224745 ns) and fourth load of the output's index
ENTRY = (3, 3)
BLOCK = re.compile(r"\n    // specify .*?endspecify\n", re.S)


def delays(tables):
    row, column = ENTRY
    return tables["cell_rise"][2][row][column], tables["cell_fall"][2][row][column]


def block(cell, arcs):
    lines = [f"    // specify from {LIBERTY.relative_to(ROOT)} by cells/specify.py, table entry "
             f"[{ENTRY[0]}][{ENTRY[1]}]", "    specify"]
    for output, related in sorted(arcs.items()):
        if output == "leakage":
            continue
        for pin, tables in sorted(related.items()):
            rise, fall = delays(tables)
            lines.append(f"        ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines.append("    endspecify")
    return "\n" + "\n".join(lines) + "\n"


def update(path, cells):
    path = pathlib.Path(path)
    name = path.stem
    if name not in cells:
        raise LibertyError(f"{name} is not in {LIBERTY}")
    text = path.read_text()
    new = block(name, cells[name])
    if BLOCK.search(text):
        text = BLOCK.sub(lambda _: new, text)
    elif "\nendmodule" in text:
        text = text.replace("\nendmodule", new + "endmodule", 1)
    else:
        raise LibertyError(f"{path} has no endmodule")
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the specify blocks of cell models from the tt Liberty")
    parser.add_argument("models", nargs="+")
    args = parser.parse_args(argv)
    try:
        cells = read(LIBERTY)
        for model in args.models:
            print(f"specify: {update(model, cells)}")
    except (LibertyError, OSError) as error:
        sys.exit(f"specify: {error}")


if __name__ == "__main__":
    main()
