import itertools

import numpy

INPUTS = ("A", "B", "CIN")
STATES = list(itertools.product((0, 1), repeat=len(INPUTS)))


class PatternError(ValueError):
    pass


def majority(state):
    return int(sum(state) >= 2)


def eulerian(start=(0, 0, 0)):
    """The 8 input states in an order that takes each of the 56 directed transitions between them exactly once.

    Hierholzer's walk over the complete directed graph, with each state's successors tried in ascending order, so
    the order is the same on every run."""
    if start not in STATES:
        raise PatternError(f"{start} is not an input state")
    unused = {state: [other for other in STATES if other != state] for state in STATES}
    stack, walk = [start], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def transitions(walk):
    """(from, to) pairs of a walk, checked to hold each directed transition exactly once."""
    pairs = list(zip(walk, walk[1:]))
    expected = len(STATES) * (len(STATES) - 1)
    if len(pairs) != expected or len(set(pairs)) != expected or any(a == b for a, b in pairs):
        raise PatternError(f"the walk takes {len(pairs)} transitions, {len(set(pairs))} of them distinct, where each "
                           f"of the {expected} must come once")
    return pairs


def carry_toggling(pairs):
    """Indices of the transitions that change the carry, the 32 of the comparison paper's Table 1."""
    return [index for index, (before, after) in enumerate(pairs) if majority(before) != majority(after)]


def crossing(time, values, level, after, rising):
    """First time after `after` at which values cross level in the given sense, by linear interpolation."""
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise PatternError("a waveform needs matching time and value arrays of two samples at least")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise PatternError("a waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise PatternError("the time of a waveform does not increase")
    below = values < level
    edges = numpy.nonzero(below[:-1] & ~below[1:])[0] if rising else numpy.nonzero(~below[:-1] & below[1:])[0]
    edges = edges[time[edges + 1] > after]
    if not len(edges):
        return None
    k = edges[0]
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(max(time[k] + share * (time[k + 1] - time[k]), after))


def delays(time, inputs, carry, pairs, starts, step, vdd, inverted=False):
    """D(i) of every carry-toggling transition: the least 50 % to 50 % delay from an input that changed to the carry.

    inputs maps each input to its waveform at the pin of the device under test and carry is its carry output.
    Transition k starts at starts[k] and lasts step. With inverted, the pins see the inverted data, as a mirror
    adder does when copies of itself drive it. Its carry output then follows maj of the data again, because
    !maj(!a, !b, !c) = maj(a, b, c), so the carry rises with the majority in either case."""
    half = vdd / 2
    found = {}
    for index in carry_toggling(pairs):
        before, after = pairs[index]
        start = starts[index]
        out = crossing(time, carry, half, start, majority(after) == 1)
        if out is None or out > start + step:
            raise PatternError(f"the carry does not switch within transition {index} ({before} to {after})")
        # an input that crosses after the carry has switched did not cause it
        candidates = []
        for name, old, new in zip(INPUTS, before, after):
            if old == new:
                continue
            edge = crossing(time, inputs[name], half, start, (new == 1) != inverted)
            if edge is not None and edge < out:
                candidates.append(out - edge)
        if not candidates:
            raise PatternError(f"no input that changed switches before the carry in transition {index}")
        found[index] = min(candidates)
    return found
