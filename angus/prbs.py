"""PRBS7 pattern"""

import numpy as np

PERIOD = 127
ORDER = 7


def prbs7(count, seed=0x7F):
    """Return count bits of x^7 + x^6 + 1, so that b[k] = b[k-6] xor b[k-7].

    The seed gives the first seven bits, its most significant bit first.
    """
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 2**ORDER:
        raise ValueError(f"prbs7: seed must be a non-zero 7-bit integer, got {seed!r}")
    if not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"prbs7: count must be a non-negative integer, got {count!r}")

    # load the seed, then run the recurrence
    bits = np.zeros(max(count, ORDER), dtype=np.uint8)
    bits[:ORDER] = [(seed >> (ORDER - 1 - index)) & 1 for index in range(ORDER)]
    for k in range(ORDER, count):
        bits[k] = bits[k - 6] ^ bits[k - 7]
    return bits[:count].copy()
