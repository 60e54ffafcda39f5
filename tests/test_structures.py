import pytest

from abrisk import structures as st
from conftest import approx

SIZES = {"abr_inv_1": (1.38, 5.44), "abr_inv_4": (2.3, 5.44), "abr_clkbuf_8": (5.06, 5.44), "abr_fa_cmc_1": (4.14, 5.44)}


def slots(placed):
    return [(name, cell) for name, cell, *_ in placed if name.startswith("slot_")]


def test_empty_stage_list_fails():
    with pytest.raises(st.StructureError, match="empty"):
        st.plan([], SIZES)


def test_stage_that_is_not_a_library_cell_fails():
    with pytest.raises(st.StructureError, match="nokit_fa_1, which is not a library cell"):
        st.plan([("s0", "abr_inv_1"), ("s1", "nokit_fa_1")], SIZES)


def test_slot_after_every_stage():
    stages = [(f"s{n}", cell) for n, cell in enumerate(["abr_inv_1", "abr_clkbuf_8", "abr_inv_4"] * 4)]
    placed = st.plan(stages, SIZES)
    names = [name for name, *_ in placed]
    assert names[0] == "slot_0" and names[-1] == f"slot_{len(stages)}"
    assert names[1::2] == [name for name, _ in stages]
    assert all(name.startswith("slot_") for name in names[0::2])
    for (name, cell, x, _), (_, _, following, _) in zip(placed, placed[1:]):
        width = st.SITE if name.startswith("slot_") else SIZES[cell][0]
        assert following == approx(x + width)


def test_long_stage_list_gets_tap_slots():
    stages = [(f"s{n}", "abr_clkbuf_8") for n in range(10)]
    placed = st.plan(stages, SIZES)
    taps = [x for name, cell, x, _ in placed if cell == st.TAP]
    assert len(taps) > 1
    stage_ends = [x + SIZES[cell][0] for name, cell, x, _ in placed if not name.startswith("slot_")]
    for end in stage_ends:
        nearest = max(tap for tap in taps if tap < end)
        assert end - nearest <= st.TAP_DISTANCE


def test_short_stage_list_needs_one_tap():
    placed = st.plan([("s0", "abr_inv_1"), ("s1", "abr_inv_4")], SIZES)
    assert [cell for _, cell in slots(placed)] == [st.TAP, st.FILL, st.FILL]


def test_tap_just_past_the_distance():
    # two stages whose far edge lies exactly at the distance, then one site past it
    width = (st.TAP_DISTANCE - 2 * st.SITE) / 2
    exact = st.plan([("s0", "cell"), ("s1", "cell")], {"cell": (width, 5.44)})
    assert [cell for _, cell in slots(exact)][1] == st.FILL
    past = st.plan([("s0", "cell"), ("s1", "cell")], {"cell": (width + 0.46, 5.44)})
    assert [cell for _, cell in slots(past)][1] == st.TAP


def test_stage_wider_than_the_tap_distance_fails():
    with pytest.raises(st.StructureError, match="too wide"):
        st.plan([("s0", "wide")], {"wide": (14.0, 5.44)})


def test_drivers_netlist_and_script():
    structure = st.STRUCTURES["drivers"]
    text = st.verilog(structure)
    assert "abr_inv_1 s_inv_1 (.A(n1), .Y(n2));" in text
    script = st.tapcell_tcl(structure, SIZES)
    assert script.count("findInst") == 4 and "tapcell -distance 14" in script


def test_stage_that_is_not_an_instance_fails():
    structure = st.Structure("broken", {"in": "input"}, ["s_missing"], [])
    with pytest.raises(st.StructureError, match="s_missing"):
        st.tapcell_tcl(structure, SIZES)


def test_stages_wrap_onto_the_next_row():
    stages = [(f"s{n}", "abr_clkbuf_8") for n in range(5)]
    placed = st.plan(stages, SIZES, row_length=12.0)
    rows = {row for *_, row in placed}
    assert rows == {0, 1, 2}
    for row in rows:
        mine = [one for one in placed if one[3] == row]
        assert mine[0][1] == st.TAP and mine[0][2] == 0.0
        assert mine[-1][2] + st.SITE <= 12.0 + 1e-9
    stage_rows = [one for one in placed if not one[0].startswith("slot_")]
    for one in stage_rows:
        after = placed[placed.index(one) + 1]
        assert after[0].startswith("slot_") and after[3] == one[3]


def test_stage_longer_than_the_row_fails():
    with pytest.raises(st.StructureError, match="does not fit a row"):
        st.plan([("s0", "abr_clkbuf_8")], SIZES, row_length=5.5)


RINGS = ["ring_cmc31", "ring_kitfa31", "ring_kitinv31"]
FINAL = st.ROOT / "build" / "flow" / "{ring}" / "results" / "sky130hd" / "{ring}" / "base" / "6_final.v"


@pytest.mark.parametrize("ring, count", [("ring_cmc31", 31), ("ring_kitfa31", 1), ("ring_kitinv31", 31)])
def test_every_ring_inverts_an_odd_number_of_times(ring, count):
    assert st.parity(st.STRUCTURES[ring]) == count


def test_even_ring_is_refused():
    with pytest.raises(st.StructureError, match="30 inverting elements round its loop, an even number"):
        st.parity(st.ring("ring_even", "abr_fa_cmc_1", 30, ("CIN", "COUT_N"), ties={"A": 1, "B": 0}))


def test_unknown_cell_is_refused():
    with pytest.raises(st.StructureError, match="nokit_fa_1 is neither a library cell nor a sky130_fd_sc_hd cell"):
        st.parity(st.ring("ring_nokit", "nokit_fa_1", 31, ("CIN", "COUT"), ties={"A": 1, "B": 0}))


def test_stage_with_a_and_b_on_one_net_is_refused():
    ring = st.ring("ring_tied", "abr_fa_cmc_1", 31, ("CIN", "COUT_N"), ties={"A": 1, "B": 0})
    next(one for one in ring.others if one.name == "s5").pins["B"] = "one"
    with pytest.raises(st.StructureError, match="s5 of ring_tied holds its output at 0, so the loop is stuck"):
        st.parity(ring)


@pytest.mark.parametrize("ring", RINGS)
def test_flow_leaves_the_ring_netlist_as_described(ring):
    assert st.differences(st.STRUCTURES[ring], str(FINAL).format(ring=ring)) == []


SMALL = """module ring_small (out);
 output out;
 wire c1;
 abr_inv_1 s1 (.A(c1),
    .Y(c2));
 abr_inv_1 s2 (.A(c2),
    .Y(c1));
 abr_clkbuf_8 o1 (.A(c1),
    .X(out));
endmodule
"""


def small_ring():
    return st.Structure(name="ring_small", ports={"out": "output"}, stages=["s1", "s2", "o1"],
                        others=[st.Instance("s1", "abr_inv_1", {"A": "c1", "Y": "c2"}),
                                st.Instance("s2", "abr_inv_1", {"A": "c2", "Y": "c1"}),
                                st.Instance("o1", "abr_clkbuf_8", {"A": "c1", "X": "out"})])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" abr_clkbuf_8 o1 (.A(c1),", " sky130_fd_sc_hd__buf_4 b1 (.A(c1),\n    .X(n1));\n"
                               " abr_clkbuf_8 o1 (.A(n1),"), "b1 (sky130_fd_sc_hd__buf_4) is not in the description"),
    (lambda text: text.replace(" abr_inv_1 s2 (", " abr_inv_4 s2 ("), "s2 is a abr_inv_4, described as a abr_inv_1"),
    (lambda text: text.replace(".Y(c1)", ".Y(c3)"), "s2 is wired"),
    (lambda text: text.replace(" abr_inv_1 s1 (.A(c1),\n    .Y(c2));\n", ""), "s1 (abr_inv_1) is missing"),
])
def test_changed_netlist_shows_its_difference(tmp_path, edit, message):
    path = tmp_path / "6_final.v"
    path.write_text(SMALL)
    assert st.differences(small_ring(), path) == []
    path.write_text(edit(SMALL))
    assert any(message in line for line in st.differences(small_ring(), path))


@pytest.mark.parametrize("text, message", [(SMALL.replace(".Y(c2));", ".Y(c2) extra);"), "cannot read connection"),
                                           ("wire c1;\n", "holds no module"), (None, "not found")])
def test_unreadable_netlist_fails(tmp_path, text, message):
    path = tmp_path / "6_final.v"
    if text is not None:
        path.write_text(text)
    with pytest.raises(st.StructureError, match=message):
        st.read_netlist(path)


def test_ring_schematic_lists_every_described_cell():
    text = st.schematic(st.STRUCTURES["ring_kitfa31"])
    assert text.splitlines()[0].startswith("* generated by python -m abrisk.structures")
    assert ".subckt ring_kitfa31 out VDD VSS" in text
    assert text.count("sky130_fd_sc_hd__fa_1\n") == 31 and text.count("Xu_close c32 VSS VSS VDD VDD c1 ") == 1


DENSE_PORTS = "A B CIN VGND VNB VPB VPWR COUT_N SUM_N"


def settle(structure, levels):
    """Levels of every net of a structure without loops, from its cells' functions."""
    levels = dict(levels)
    waiting = list(structure.others)
    while waiting:
        ready = [one for one in waiting
                 if all(net in levels for pin, net in one.pins.items() if pin not in st.functions(one.cell))]
        assert ready, f"{[one.name for one in waiting]} wait on nets that nothing drives"
        for one in ready:
            inputs = {pin: levels[net] for pin, net in one.pins.items() if pin not in st.functions(one.cell)}
            for pin, function in st.functions(one.cell).items():
                levels[one.pins[pin]] = int(function(inputs))
            waiting.remove(one)
    return levels


def test_dense_block_adds():
    structure = st.STRUCTURES["dense"]
    assert [one.cell for one in structure.others if one.name in structure.stages] == [st.DENSE] * 4
    for a in range(16):
        for b in range(16):
            for carry in (0, 1):
                inputs = {f"a{bit}": a >> bit & 1 for bit in range(4)}
                inputs.update({f"b{bit}": b >> bit & 1 for bit in range(4)}, cin=carry)
                levels = settle(structure, inputs)
                total = sum(levels[f"sum{bit}"] << bit for bit in range(4)) + (levels["cout"] << 4)
                assert total == a + b + carry, (a, b, carry)


def test_dense_stages_share_one_row_with_a_slot_each():
    structure = st.STRUCTURES["dense"]
    sizes = {**SIZES, st.DENSE: (8.74, 5.44)}
    cells = {one.name: one.cell for one in structure.others}
    placed = st.plan([(name, cells[name]) for name in structure.stages], sizes, row_length=structure.row_length)
    assert {row for *_, row in placed} == {0} and len(slots(placed)) == 5
    assert placed[-1][2] + st.SITE <= structure.row_length


def test_dense_schematic_reads_the_point_from_its_views(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{st.DENSE}.spice").write_text(f".subckt {st.DENSE} {DENSE_PORTS}\n.ends\n")
    structure = st.ripple("dense_case", st.DENSE, 2, str(tmp_path), 49.22)
    text = st.schematic(structure)
    assert f"Xs_bit0 a0 b0 cin VSS VSS VDD VDD c1_n s0_n {st.DENSE}" in text
    assert f"Xs_bit1 a1_n b1_n c1_n VSS VSS VDD VDD c2 s1 {st.DENSE}" in text


@pytest.mark.parametrize("text, message", [(None, "no schematic for"),
                                           (".subckt abr_fa_cmc_1 A\n.ends\n", "holds no .subckt")])
def test_dense_schematic_without_the_point_fails(tmp_path, text, message):
    (tmp_path / "cells").mkdir()
    if text is not None:
        (tmp_path / "cells" / f"{st.DENSE}.spice").write_text(text)
    with pytest.raises(st.StructureError, match=message):
        st.schematic(st.ripple("dense_case", st.DENSE, 2, str(tmp_path), 49.22))


def test_dense_block_without_the_point_lef_fails(tmp_path, monkeypatch):
    (tmp_path / "lef").mkdir()
    monkeypatch.setitem(st.STRUCTURES, "dense", st.ripple("dense", st.DENSE, 4, str(tmp_path), 49.22))
    message = f"structures: stage s_bit0 is a {st.DENSE}, which is not a library cell with a LEF"
    with pytest.raises(SystemExit, match=message):
        st.main(["dense", "--out", str(tmp_path / "src")])
