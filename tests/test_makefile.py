import os
import subprocess

import pytest

from conftest import ROOT


def recipe_tmpdir(environment):
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "--eval",
                           'print-tmpdir: ; @echo "$$TMPDIR"', "print-tmpdir"],
                          env=environment, capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.mark.parametrize("set_by_user", [True, False])
def test_recipes_keep_the_users_tmpdir(tmp_path, set_by_user):
    environment = {name: value for name, value in os.environ.items() if name not in ("TMPDIR", "MAKEFLAGS", "MFLAGS")}
    if set_by_user:
        environment["TMPDIR"] = str(tmp_path)
    assert recipe_tmpdir(environment) == (str(tmp_path) if set_by_user else "/tmp")


def rules(*settings):
    """{target: prerequisites} of the Makefile's database, order-only ones included."""
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-p", "--eval", "nothing: ; @:", "nothing",
                           *settings], capture_output=True, text=True, check=True)
    found = {}
    for line in done.stdout.splitlines():
        if ":" in line and not line.startswith(("#", "\t", " ")) and "=" not in line.split(":", 1)[0]:
            target, rest = line.split(":", 1)
            if not rest.startswith(("=", ":")):
                found.setdefault(target, rest.replace("|", " ").split())
    return found


def prerequisites(target, *settings):
    return rules(*settings)[target]


def test_ci_routes_ring_cmc31_alone():
    rings = [name for name in prerequisites("signoff") if name.startswith(("build/rings/", "rings"))]
    assert rings == ["build/rings/ring_cmc31.gds"]


def test_structures_routes_the_three_rings():
    assert "rings" in prerequisites("structures")
    assert prerequisites("rings") == [f"build/rings/{ring}.gds" for ring in ("ring_cmc31", "ring_kitfa31", "ring_kitinv31")]


def every_prerequisite(target, *settings):
    table = rules(*settings)
    found, waiting = set(), [target]
    while waiting:
        names = table.get(waiting.pop(), [])
        waiting += [one for one in names if one not in found]
        found.update(names)
    return found


def test_ci_leaves_the_dense_block_out():
    reached = every_prerequisite("test")
    assert "build/flow/drivers/results/sky130hd/drivers/base/6_final.gds" in reached
    assert not [name for name in reached if "dense" in name]


def test_dense_block_builds_the_point_views():
    block = "build/flow/dense/results/sky130hd/dense/base/6_final.gds"
    assert prerequisites("block", "BLOCK=dense") == [block]
    views = prerequisites(block, "BLOCK=dense")
    assert {"build/dense/lef/abr_fa_cmc_k4p5_k9p5.lef", "build/dense/gds/abr_fa_cmc_k4p5_k9p5.gds",
            "build/dense/lib/abr__tt_025C_1v80.lib", "flow/dense/config.mk"} <= set(views)
    assert "build/lib/abr__tt_025C_1v80.lib" not in views
