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
