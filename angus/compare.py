"""Bit comparison against PRBS7"""

from dataclasses import dataclass

import numpy as np

from angus.prbs import PERIOD, prbs7

MAX_ERROR_FRACTION = 0.10
MIN_MARGIN_FRACTION = 0.25


class AlignmentError(ValueError):
    """No convincing alignment, or too few bits to count."""


@dataclass(frozen=True)
class Comparison:
    bits: int
    errors: int
    shift: int
    runner_up_errors: int
    error_positions: tuple


def compare(received, reference=None, min_bits=PERIOD, expected_shift=None,
            max_error_fraction=MAX_ERROR_FRACTION, min_margin_fraction=MIN_MARGIN_FRACTION):
    """Align received bits against every cyclic shift of the reference and count errors.

    Bit k of the stream is compared with reference[(shift + k) % len(reference)].
    The best shift must have at most max_error_fraction of the bits in error,
    and the next best shift must have at least min_margin_fraction of the bits
    more errors than the best. With expected_shift given, the best shift must
    also be that one. Anything else raises AlignmentError.

    Note that PRBS7 taken every second bit is PRBS7 again at another shift, so
    a stream of one slicer's bits alone aligns with no errors. Give
    expected_shift (the latency known from the bench, modulo the period) to
    catch that.
    """
    received = np.asarray(received)
    reference = prbs7(PERIOD) if reference is None else np.asarray(reference)
    if received.ndim != 1 or reference.ndim != 1 or reference.size < 2:
        raise AlignmentError("compare: received and reference must be 1-D bit sequences")
    for name, bits in (("received", received), ("reference", reference)):
        if not np.all((bits == 0) | (bits == 1)):
            raise AlignmentError(f"compare: {name} holds values other than 0 and 1")
    count = received.size
    if count == 0:
        raise AlignmentError("compare: no bits received")
    if count < min_bits:
        raise AlignmentError(f"compare: {count} bits received, fewer than the {min_bits} required")

    # count errors at every shift
    period = reference.size
    index = (np.arange(period)[:, None] + np.arange(count)[None, :]) % period
    mismatches = reference[index] != received[None, :]
    errors = mismatches.sum(axis=1)
    ranked = np.argsort(errors, kind="stable")
    best, runner_up = int(ranked[0]), int(ranked[1])

    # judge the alignment
    if errors[best] > max_error_fraction * count:
        raise AlignmentError(f"compare: no alignment, the best shift {best} has {errors[best]} "
                             f"errors in {count} bits")
    if errors[runner_up] - errors[best] < min_margin_fraction * count:
        raise AlignmentError(f"compare: ambiguous alignment, shift {best} has {errors[best]} errors "
                             f"and shift {runner_up} has {errors[runner_up]} in {count} bits")
    if expected_shift is not None and best != expected_shift % period:
        raise AlignmentError(f"compare: aligned at shift {best}, not at the expected {expected_shift % period}")

    return Comparison(bits=count, errors=int(errors[best]), shift=best,
                      runner_up_errors=int(errors[runner_up]),
                      error_positions=tuple(int(k) for k in np.nonzero(mismatches[best])[0]))
