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


def prerequisites(target):
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-p", "--eval", "nothing: ; @:", "nothing"],
                          capture_output=True, text=True, check=True)
    line = next(line for line in done.stdout.splitlines() if line.startswith(f"{target}:"))
    return line.split(":", 1)[1].replace("|", " ").split()


def test_ci_routes_ring_cmc31_alone():
    rings = [name for name in prerequisites("signoff") if name.startswith(("build/rings/", "rings"))]
    assert rings == ["build/rings/ring_cmc31.gds"]


def test_structures_routes_the_three_rings():
    assert "rings" in prerequisites("structures")
    assert prerequisites("rings") == [f"build/rings/{ring}.gds" for ring in ("ring_cmc31", "ring_kitfa31", "ring_kitinv31")]
