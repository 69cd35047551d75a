"""Alexander phase votes"""

import numpy as np
import pytest

from angus import prbs
from angus.votes import VoteError, votes

# eight bits with five transitions, after bits 0, 2, 3, 4 and 6
DATA = [0, 1, 1, 0, 1, 0, 0, 1]

# Edge bits: early after bits 0 and 3 (equal to the bit before), late after 2, 4 and 6
# (equal to the bit after). The bits after 1 and 5 sit between equal data bits and must
# not vote.
EDGES = [0, 0, 0, 0, 0, 1, 1]


def test_known_pattern():
    print("five transitions: two early, three late")
    assert votes(DATA, EDGES) == (2, 3)


def test_early_and_late_are_not_swapped():
    print("every edge bit equal to the bit before is early, equal to the bit after is late")
    data = np.array(DATA)
    assert votes(data, data[:-1]) == (5, 0)
    assert votes(data, data[1:]) == (0, 5)


def test_reversed_stream_swaps_the_votes():
    print("time reversed: each early crossing becomes late and each late one early")
    assert votes(DATA[::-1], EDGES[::-1]) == (3, 2)


def test_inverted_stream_keeps_the_votes():
    print("every bit inverted: the same crossings, the same votes")
    assert votes([1 - bit for bit in DATA], [1 - bit for bit in EDGES]) == (2, 3)


def test_prbs7_period_has_64_transitions():
    print("one PRBS7 period closed on itself holds 64 runs, so 64 transitions")
    data = prbs.prbs7(prbs.PERIOD + 1)
    assert votes(data, data[:-1]) == (64, 0)
    assert votes(data, data[1:]) == (0, 64)
    half = data[1:].copy()
    changes = np.nonzero(data[:-1] != data[1:])[0]
    half[changes[::2]] = data[changes[::2]]
    assert votes(data, half) == (32, 32)


def test_crossing_after_the_last_bit_is_left_out():
    print("an edge bit after the last data bit does not vote, whatever it holds")
    assert votes(DATA, EDGES + [0]) == votes(DATA, EDGES + [1]) == (2, 3)
    assert votes([0, 1], [0]) == (1, 0)
    assert votes([0, 1], [1, 0]) == (0, 1)


@pytest.mark.parametrize("data, edges, words", [
    (DATA, EDGES[:-1], "edge bits"),
    (DATA, EDGES + [0, 0], "edge bits"),
    ([1], [], "no pair"),
    ([], [], "no pair"),
    ([0, 0, 0, 0], [0, 0, 0], "no transition"),
    ([0, 1, 2, 1], [0, 1, 1], "other than 0 and 1"),
    (DATA, [0, 0, 0.5, 0, 0, 1, 1], "other than 0 and 1"),
    ([0, 1, np.nan, 1], [0, 1, 1], "other than 0 and 1"),
    ([[0, 1], [1, 0]], [0, 1, 0], "1-D"),
    (["0", "1", "1"], [0, 1], "other than 0 and 1"),
], ids=["short edges", "long edges", "one bit", "empty", "no transition", "a two", "a half", "a NaN", "2-D",
        "text"])
def test_garbled_input_fails(data, edges, words):
    print(f"garbled input must raise ({words})")
    with pytest.raises(VoteError, match=words):
        votes(data, edges)
