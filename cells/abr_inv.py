import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cells.stages import W_MIN, Layout, Stage, drive_main  # noqa: E402
from tech import Tech, TechError  # noqa: E402

# drive: (fingers, finger width in nm), the width of abr_inv_1 times drive in equal fingers
DRIVES = {1: (1, W_MIN), 4: (3, 4 * W_MIN // 3)}


def name_of(drive):
    return f"abr_inv_{drive}"


def generate(drive=1, tech=None):
    if drive not in DRIVES:
        raise TechError(f"abr_inv drive {drive} is not drawn; the drives are {', '.join(map(str, DRIVES))}")
    tech = tech or Tech()
    fingers, width = DRIVES[drive]
    layout = Layout(name_of(drive), tech, fingers + 2)
    stage = layout.stage(Stage(fingers, width, width), 1, input_pin="A")
    layout.poly_bar(stage["poly_left"], stage["gate_right"], False)

    # y reaches the last li1 track of the cell
    output = stage["output"]
    output[1][0] = max(output[1][0], layout.li_track(layout.sites - 1) + tech.rules["li_width"] // 2)
    layout.shape(output, "li1", False)
    layout.label("A", stage["input"], "li1", False)
    layout.output_pin("Y", stage, output)
    layout.supplies()
    return layout


def main(argv=None):
    drive_main("abr_inv", generate, 1, argv)


if __name__ == "__main__":
    main()
