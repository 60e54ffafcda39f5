import pathlib
import re

from .logic import Function

ROOT = pathlib.Path(__file__).resolve().parents[1]

# output functions of the library cells
CELLS = {
    "abr_inv_1": {"inputs": ["A"], "outputs": {"Y": "!A"}},
    "abr_inv_4": {"inputs": ["A"], "outputs": {"Y": "!A"}},
    "abr_clkbuf_8": {"inputs": ["A"], "outputs": {"X": "A"}},
    "abr_fa_cmc_1": {"inputs": ["A", "B", "CIN"],
                     "outputs": {"COUT_N": "!((A&B) | (CIN&(A|B)))", "SUM_N": "!(A^B^CIN)"}},
}

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


class LibraryError(ValueError):
    pass


def cell(name):
    if name not in CELLS:
        raise LibraryError(f"{name} is not a characterised cell of the library ({', '.join(CELLS)})")
    entry = CELLS[name]
    outputs = {output: Function(text) for output, text in entry["outputs"].items()}
    for output, function in outputs.items():
        unknown = set(function.inputs) - set(entry["inputs"])
        if unknown:
            raise LibraryError(f"{name}/{output} depends on {', '.join(sorted(unknown))}, which are not inputs")
    return {"name": name, "inputs": list(entry["inputs"]), "outputs": outputs,
            "functions": dict(entry["outputs"])}


def lef_area(name, folder=ROOT / "lef"):
    path = pathlib.Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibraryError(f"no LEF for {name} at {path}")
    found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not found:
        raise LibraryError(f"{path} has no SIZE line")
    return round(float(found.group(1)) * float(found.group(2)), 4)
