import os
import re
import subprocess

import pytest

from abrisk.liberty import read
from cells import specify
from conftest import approx, ROOT

VDD = 1.8
ROW, COLUMN = specify.ENTRY


@pytest.fixture(scope="module")
def liberty():
    return read(ROOT / "lib/abr__tt_025C_1v80.lib")["abr_inv_1"]


@pytest.fixture(scope="module")
def second(liberty, tmp_path_factory):
    """One independent ngspice run at the specify entry: each input edge alone, from rest, with its own window."""
    netlist = ROOT / "build/extracted/abr_inv_1.spice"
    if not netlist.is_file():
        subprocess.run(["signoff", "extract", "signoff/abr.toml", "abr_inv_1"], cwd=ROOT, check=True)
    index_1, index_2, _ = liberty["Y"]["A"]["cell_rise"]
    slew, load = index_1[ROW] * 1e-9, index_2[COLUMN] * 1e-12
    ramp = slew / 0.6
    folder = tmp_path_factory.mktemp("second")
    deck = f"""* abr_inv_1 second simulation
.lib "{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{netlist}"
.temp 25
.options method=gear reltol=1e-4
vp vpwr 0 {VDD}
vn vgnd 0 0
vin a 0 pwl(0 0 1n 0 {1e-9 + ramp} {VDD} 11n {VDD} {11e-9 + ramp} 0)
x1 a vgnd vgnd vpwr vpwr y abr_inv_1
cl y 0 {load}
.control
set num_threads=1
op
let leak_low = -i(vp) * {VDD}
echo FIGURE leak_low $&leak_low
tran 0.5p 21n 0 2p
meas tran fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1
meas tran rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1
meas tran q_fall integ i(vp) from=0.5n to=10.5n
meas tran q_rise integ i(vp) from=10.5n to=20.5n
meas tran i_high find i(vp) at=10.4n
meas tran i_low find i(vp) at=20.4n
echo FIGURE fall $&fall
echo FIGURE rise $&rise
echo FIGURE q_fall $&q_fall
echo FIGURE q_rise $&q_rise
echo FIGURE i_high $&i_high
echo FIGURE i_low $&i_low
quit
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^FIGURE (\w+) (\S+)$", done.stdout, re.M))
    names = ["leak_low", "fall", "rise", "q_fall", "q_rise", "i_high", "i_low"]
    assert done.returncode == 0 and all(name in figures for name in names), done.stdout[-2000:]
    return {name: float(figures[name]) for name in names} | {"load": load}


def test_specify_delays_are_the_table_entry(liberty):
    text = (ROOT / "cells/abr_inv_1.v").read_text()
    rise, fall = map(float, re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    assert rise == pytest.approx(liberty["Y"]["A"]["cell_rise"][2][ROW][COLUMN], abs=5e-5)
    assert fall == pytest.approx(liberty["Y"]["A"]["cell_fall"][2][ROW][COLUMN], abs=5e-5)


def test_specify_entry_against_a_second_simulation(liberty, second):
    assert liberty["Y"]["A"]["cell_rise"][2][ROW][COLUMN] * 1e-9 == approx(second["rise"], rel=0.05)
    assert liberty["Y"]["A"]["cell_fall"][2][ROW][COLUMN] * 1e-9 == approx(second["fall"], rel=0.05)


def test_energy_per_edge_against_a_second_simulation(liberty, second):
    # supply energy of each edge less leakage; only the rising output takes its load's CV2 from VPWR
    window = 10e-9
    leakage = -VDD * (second["i_high"] + second["i_low"]) / 2 * window
    fall = -VDD * second["q_fall"] - leakage
    rise = -VDD * second["q_rise"] - leakage - second["load"] * VDD ** 2
    tables = liberty["Y"]["A"]
    assert tables["fall_power"][2][ROW][COLUMN] * 1e-12 == pytest.approx(fall, rel=0.05, abs=0.1e-15)
    assert tables["rise_power"][2][ROW][COLUMN] * 1e-12 == pytest.approx(rise, rel=0.05, abs=0.1e-15)


def test_leakage_against_a_second_simulation(liberty, second):
    assert liberty["leakage"]["!A"] * 1e-9 == approx(second["leak_low"], rel=0.02)
