import pytest

from abrisk import structures as st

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
        assert following == pytest.approx(x + width)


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
