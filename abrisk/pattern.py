import itertools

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
