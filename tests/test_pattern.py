import numpy
import pytest

from abrisk import pattern


def test_walk_takes_each_transition_once():
    walk = pattern.eulerian()
    pairs = pattern.transitions(walk)
    assert len(walk) == 57 and walk[0] == walk[-1] == (0, 0, 0)
    assert len(set(pairs)) == 56


def test_walk_is_the_same_on_every_run():
    assert pattern.eulerian() == pattern.eulerian()


def test_thirty_two_transitions_toggle_the_carry():
    pairs = pattern.transitions(pattern.eulerian())
    toggling = pattern.carry_toggling(pairs)
    assert len(toggling) == 32
    assert all(pattern.majority(pairs[k][0]) != pattern.majority(pairs[k][1]) for k in toggling)


def test_walk_that_repeats_a_transition_fails():
    walk = pattern.eulerian()
    with pytest.raises(pattern.PatternError, match="57 transitions, 56 of them distinct"):
        pattern.transitions(walk + [walk[1]])
    with pytest.raises(pattern.PatternError, match="55 transitions, 55 of them distinct"):
        pattern.transitions(walk[:-1])


def ramp(time, start, rising, width=20e-12, vdd=1.8):
    share = numpy.clip((time - start) / width, 0, 1)
    return vdd * (share if rising else 1 - share)


@pytest.mark.parametrize("inverted", [False, True])
def test_delay_is_the_least_over_the_changed_inputs(inverted):
    # one transition, 000 to 011: B and CIN change, the carry rises; CIN arrives 30 ps after B
    time = numpy.linspace(0, 1e-9, 10001)
    pairs = [((0, 0, 0), (0, 1, 1))]
    rising = not inverted
    inputs = {"A": ramp(time, 0.0, inverted), "B": ramp(time, 100e-12, rising), "CIN": ramp(time, 130e-12, rising)}
    carry = ramp(time, 300e-12, True)
    found = pattern.delays(time, inputs, carry, pairs, [50e-12], 800e-12, 1.8, inverted)
    # 50 % points: B at 110 ps, CIN at 140 ps, carry at 310 ps; the smaller delay is from CIN
    assert found == {0: pytest.approx(170e-12, abs=0.2e-12)}


def test_carry_that_does_not_switch_fails():
    time = numpy.linspace(0, 1e-9, 1001)
    pairs = [((0, 0, 0), (0, 1, 1))]
    inputs = {"A": ramp(time, 0, False), "B": ramp(time, 1e-10, True), "CIN": ramp(time, 1e-10, True)}
    with pytest.raises(pattern.PatternError, match="carry does not switch within transition 0"):
        pattern.delays(time, inputs, ramp(time, 0, False), pairs, [0.0], 5e-10, 1.8)


@pytest.mark.parametrize("values, message", [([0.0, float("nan"), 1.8], "not finite"), ([0.0, 1.8], "matching")])
def test_garbled_waveform_fails(values, message):
    with pytest.raises(pattern.PatternError, match=message):
        pattern.crossing([0.0, 1e-12, 2e-12], values, 0.9, 0.0, True)


def test_time_that_does_not_increase_fails():
    with pytest.raises(pattern.PatternError, match="does not increase"):
        pattern.crossing([0.0, 2e-12, 1e-12], [0.0, 1.8, 1.8], 0.9, 0.0, True)
