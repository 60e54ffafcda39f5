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

# sweep points of the mirror adder, named by their K values, share the function of abr_fa_cmc_1
POINT = re.compile(r"abr_fa_cmc_k\d+p\d_k\d+p\d")


class LibraryError(ValueError):
    pass


def entry(name):
    """The inputs and output functions of a library cell or a sweep point of the mirror adder, or None."""
    if name in CELLS:
        return CELLS[name]
    if POINT.fullmatch(name):
        return CELLS["abr_fa_cmc_1"]
    return None


def cell(name):
    found = entry(name)
    if found is None:
        raise LibraryError(f"{name} is not a characterised cell of the library ({', '.join(CELLS)}) nor a sweep point "
                           f"of the mirror adder")
    outputs = {output: Function(text) for output, text in found["outputs"].items()}
    for output, function in outputs.items():
        unknown = set(function.inputs) - set(found["inputs"])
        if unknown:
            raise LibraryError(f"{name}/{output} depends on {', '.join(sorted(unknown))}, which are not inputs")
    return {"name": name, "inputs": list(found["inputs"]), "outputs": outputs,
            "functions": dict(found["outputs"])}


def lef_area(name, folder=ROOT / "lef"):
    path = pathlib.Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibraryError(f"no LEF for {name} at {path}")
    found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not found:
        raise LibraryError(f"{path} has no SIZE line")
    return round(float(found.group(1)) * float(found.group(2)), 4)
