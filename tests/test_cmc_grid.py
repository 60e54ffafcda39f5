import pytest

from cells import cmc_grid


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grid")
    cmc_grid.write([(1.0, 1.0), (2.0, 2.0)], folder, progress=False)
    for name in ("abr_fa_cmc_1", "abr_fa_cmc_k2p0_k2p0"):
        cmc_grid.write_lef(folder, name)
    return folder


def test_figures_give_one_line_a_point(written, capsys):
    cmc_grid.figures(written)
    lines = (written / "figures.txt").read_text().splitlines()
    assert [line.split(":")[0] for line in lines] == ["abr_fa_cmc_1", "abr_fa_cmc_k2p0_k2p0"]
    assert lines[0].startswith("abr_fa_cmc_1: area 20.02 um2, 0.504 um/um2 of gate, longest poly run 3.785 um "
                               "(shared column), PAST THE 2.7 um LIMIT: 1 gate, worst 3.360 um")
    assert lines[0].endswith("; access points A 2, B 3, CIN 4, COUT_N 5, SUM_N 2")
    assert capsys.readouterr().out.splitlines()[:2] == lines


def test_figures_fail_past_the_limit_when_asked(written):
    with pytest.raises(cmc_grid.GridError, match="1 of 2 points pass their poly run limit"):
        cmc_grid.figures(written, fail_past_limit=True)


def test_figures_without_a_lef_fail(written):
    (written / "lef" / "abr_fa_cmc_k2p0_k2p0.lef").rename(written / "aside.lef")
    try:
        with pytest.raises(cmc_grid.pins.PinError, match="not found"):
            cmc_grid.figures(written)
    finally:
        (written / "aside.lef").rename(written / "lef" / "abr_fa_cmc_k2p0_k2p0.lef")


def test_access_names_the_layer_of_a_pin_off_li1():
    counts = cmc_grid.access(cmc_grid.KIT_LEF, "sky130_fd_sc_hd__fa_1")
    assert counts == {"A": "met1", "B": "met1", "CIN": 1, "COUT": 3, "SUM": 6}


def test_lef_of_an_unwritten_point_fails(written):
    with pytest.raises(cmc_grid.GridError, match="magic wrote no LEF for abr_fa_cmc_k9p0_k9p0"):
        cmc_grid.write_lef(written, "abr_fa_cmc_k9p0_k9p0")


def test_points_are_written_alone(tmp_path, capsys):
    cmc_grid.main(["--out", str(tmp_path), "--points", "2,2", "1,1"])
    assert (tmp_path / "cells.txt").read_text().split() == ["abr_fa_cmc_k2p0_k2p0", "abr_fa_cmc_1"]
    with pytest.raises(SystemExit):
        cmc_grid.main(["--out", str(tmp_path), "--points", "2;2"])
    assert "'2;2' is not K_C1,K_C2" in capsys.readouterr().err
    with pytest.raises(SystemExit, match="off the 0.5 grid"):
        cmc_grid.main(["--out", str(tmp_path), "--points", "2.2,2"])
