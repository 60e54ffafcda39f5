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
