import math

import numpy
import pytest

from abrisk import chain
from abrisk.chain import ChainError

LENGTHS = numpy.array([2.0, 4.0, 8.0, 16.0])
STAGE = 0.93


@pytest.mark.parametrize("offset", [STAGE, -STAGE], ids=["plus_one_stage", "minus_one_stage"])
def test_linear_chain_with_an_offset_keeps_p_at_one(offset):
    result = chain.fit(LENGTHS, offset + STAGE * LENGTHS)
    assert abs(result.p - 1) <= 0.05
    assert abs(result.ratio) <= 1e-6
    assert result.c == pytest.approx(offset, rel=1e-6)


def test_offset_chain_of_the_second_review():
    # case 4 of the second review: D = 3, 5, 9, 17 gave p = 0.84 from the log-space fit of a n^p
    result = chain.fit(LENGTHS, [3.0, 5.0, 9.0, 17.0])
    assert abs(result.p - 1) <= 0.05


def test_quadratic_chain_gives_p_of_two():
    result = chain.fit(LENGTHS, 0.12 * LENGTHS ** 2)
    assert abs(result.p - 2) <= 0.05


def test_mildly_quadratic_chain_shows_in_both_forms():
    result = chain.fit(LENGTHS, STAGE + STAGE * LENGTHS + 0.02 * STAGE * LENGTHS ** 2)
    assert result.p > 1.05
    assert result.ratio == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("lengths", [[2.0, 4.0], [2.0, 4.0, 4.0, 2.0]])
def test_fewer_than_three_lengths_fail(lengths):
    with pytest.raises(ChainError, match="2 distinct chain lengths, and the fit needs three"):
        chain.fit(lengths, [3.0 * length for length in lengths])


@pytest.mark.parametrize("delays", [[3.0, math.nan, 9.0, 17.0], [3.0, 5.0, math.inf, 17.0]])
def test_non_finite_delay_fails(delays):
    with pytest.raises(ChainError, match="must be finite"):
        chain.fit(LENGTHS, delays)


def test_non_positive_length_fails():
    with pytest.raises(ChainError, match="chain length 0 is not positive"):
        chain.fit([0.0, 2.0, 4.0, 8.0], [1.0, 3.0, 5.0, 9.0])
