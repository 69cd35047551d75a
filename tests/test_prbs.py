"""PRBS7 generator tests"""

import numpy as np
import pytest

from angus.prbs import PERIOD, prbs7


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[2 * PERIOD:])
    for shorter in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shorter))
    print("PRBS7 repeats after 127 bits and at no shorter shift")


def test_balance():
    bits = prbs7(PERIOD, seed=0x35)
    assert int(bits.sum()) == 64
    assert int((bits == 0).sum()) == 63
    print("one period holds 64 ones and 63 zeros")


def test_known_start():
    # b[k] = b[k-6] xor b[k-7], worked by hand from the all-ones seed
    expected = [1, 1, 1, 1, 1, 1, 1,
                0, 0, 0, 0, 0, 0, 1,
                0, 0, 0, 0, 0, 1, 1,
                0, 0, 0, 0, 1, 0, 1]
    assert prbs7(len(expected)).tolist() == expected
    print("first 28 bits match the hand-worked recurrence")


def test_seed_gives_first_bits():
    assert prbs7(7, seed=0b1000110).tolist() == [1, 0, 0, 0, 1, 1, 0]
    print("the seed appears as the first seven bits")


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)
    print(f"seed {seed!r} refused")
