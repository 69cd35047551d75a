"""PRBS7 comparison tests"""

import numpy as np
import pytest

from angus.compare import AlignmentError, compare
from angus.prbs import PERIOD, prbs7


def stream_at(shift, count):
    return np.roll(prbs7(PERIOD), -shift)[np.arange(count) % PERIOD]


def test_perfect_stream_at_known_shift():
    result = compare(stream_at(41, 160))
    assert (result.bits, result.errors, result.shift) == (160, 0, 41)
    assert result.runner_up_errors >= 70
    print(f"160 bits, 0 errors at shift 41, next best {result.runner_up_errors}")


@pytest.mark.parametrize("position", [0, 63, 126])
def test_one_flipped_bit_is_one_error(position):
    received = stream_at(100, 127)
    received[position] ^= 1
    result = compare(received)
    assert (result.errors, result.shift, result.error_positions) == (1, 100, (position,))
    print(f"flip at {position} counted as exactly one error")


def test_inverted_stream_fails():
    with pytest.raises(AlignmentError, match="no alignment"):
        compare(1 - stream_at(5, 127))
    print("inverted stream finds no alignment")


def test_random_bits_fail():
    generator = np.random.default_rng(7)
    with pytest.raises(AlignmentError):
        compare(generator.integers(0, 2, 127))
    print("random bits find no alignment")


def test_too_short_fails():
    with pytest.raises(AlignmentError, match="fewer than"):
        compare(stream_at(3, 126))
    with pytest.raises(AlignmentError, match="no bits"):
        compare([], min_bits=0)
    print("126 bits against a minimum of 127, and no bits, both raise")


def test_short_stream_is_ambiguous():
    with pytest.raises(AlignmentError, match="ambiguous"):
        compare(stream_at(9, 6), min_bits=1)
    print("6 bits match several shifts and raise")


def test_expected_shift_catches_one_slicer_alone():
    sent = prbs7(4 * PERIOD)
    assert compare(sent[10:10 + PERIOD], expected_shift=10).errors == 0
    even_only = sent[10::2][:PERIOD]
    assert compare(even_only).errors == 0
    with pytest.raises(AlignmentError, match="expected"):
        compare(even_only, expected_shift=10)
    print("every second bit of PRBS7 aligns elsewhere and is caught by the expected shift")


def test_garbled_bits_fail():
    with pytest.raises(AlignmentError, match="other than"):
        compare(np.full(127, 0.5))
    print("non-bit values raise")
