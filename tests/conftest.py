import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute allowance of 1e-12, which would pass any figure in seconds, joules or farads."""
    import pytest
    return pytest.approx(expected, rel=rel, abs=0)
