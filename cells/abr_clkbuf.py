import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cells.stages import W_MIN, Layout, Stage, drive_main  # noqa: E402
from tech import Tech, TechError  # noqa: E402

# drive: (first stage, output stage), sized so that the rise and fall delays balance
DRIVES = {8: (Stage(3, W_MIN, 1000, upper=True), Stage(8, 550, 1000))}


def name_of(drive):
    return f"abr_clkbuf_{drive}"


def generate(drive=8, tech=None):
    """First stage in the upper half, output stage in the lower half, joined by a poly riser past the output stage."""
    if drive not in DRIVES:
        raise TechError(f"abr_clkbuf drive {drive} is not drawn; the drives are {', '.join(map(str, DRIVES))}")
    tech = tech or Tech()
    first, last = DRIVES[drive]
    riser_column = 1 + max(first.fingers, last.fingers) + 1
    layout = Layout(name_of(drive), tech, riser_column + 1)
    rules = tech.rules

    inner = layout.stage(first, 1, input_pin="A")
    outer = layout.stage(last, 1)
    layout.poly_bar(inner["poly_left"], inner["gate_right"], True)

    # riser: the output stage's gate bar, up past both pMOS bands, to a poly contact in the upper half
    riser_x = layout.column_x(riser_column)
    half_poly = rules["poly_width"] // 2
    layout.poly_bar(outer["gate_left"], riser_x + half_poly, False)
    bar_low, _ = outer["bar"]
    top = tech.row["height"] - bar_low
    layout.shape([[riser_x - half_poly, bar_low], [riser_x + half_poly, top]], "poly", False)
    contact = layout.place(layout.templates.poly_contact, {}, riser_column, True)
    reach = layout.local(contact.pins["g"].xy, True)
    middle = inner["output"]
    layout.shape([middle[0], [reach[1][0], middle[1][1]]], "li1", True)

    # output and ports
    output = outer["output"]
    layout.shape(output, "li1", False)
    layout.label("A", inner["input"], "li1", True)
    layout.output_pin("X", outer, output)
    layout.supplies()
    return layout


def main(argv=None):
    drive_main("abr_clkbuf", generate, 8, argv)


if __name__ == "__main__":
    main()
