"""Alexander phase votes"""

import numpy as np


class VoteError(ValueError):
    """Data and edge bits that give no votes."""


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise VoteError(f"votes: {name} must be a 1-D sequence of bits, got shape {values.shape}")
    if values.dtype.kind not in "biuf" or not np.all((values == 0) | (values == 1)):
        raise VoteError(f"votes: {name} holds values other than 0 and 1")
    return values.astype(np.int8)


def votes(data, edges):
    """Early and late votes of the Alexander rule over a serial stream, as (early, late).

    edges[k] is the edge slicer's decision between data[k] and data[k + 1].
    Only a transition (data[k] != data[k + 1]) votes. An edge bit equal to
    data[k] is an early vote, because the crossing came after the edge clock,
    and one equal to data[k + 1] is a late vote. edges may hold one bit more
    than there are pairs, the crossing after the last data bit, which no bit
    follows and which is left out. A stream without a transition raises,
    because it gives no phase information.
    """
    data = _bits(data, "data")
    edges = _bits(edges, "edges")
    if data.size < 2:
        raise VoteError(f"votes: {data.size} data bits hold no pair")
    if edges.size not in (data.size - 1, data.size):
        raise VoteError(f"votes: {edges.size} edge bits for {data.size} data bits; "
                        f"{data.size - 1} or {data.size} are needed")

    # keep the pairs that change
    before, after, crossing = data[:-1], data[1:], edges[:data.size - 1]
    moved = before != after
    if not np.any(moved):
        raise VoteError(f"votes: the {data.size} data bits hold no transition")

    # vote on each transition
    early = int(np.count_nonzero(moved & (crossing == before)))
    late = int(np.count_nonzero(moved & (crossing == after)))
    return early, late
