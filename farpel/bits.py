"""Comparison of received bits with those sent"""

import numpy as np


class BitError(ValueError):
    pass


def interleave(first, second):
    """Merge two half-rate streams, first[k] ahead of second[k]."""
    first = np.asarray(first)
    second = np.asarray(second)
    if first.shape != second.shape:
        raise BitError("half-rate streams differ in length")
    merged = np.empty(first.size * 2, dtype=first.dtype)
    merged[0::2] = first
    merged[1::2] = second
    return merged


def check_bits(stream, name):
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size == 0:
        raise BitError(f"{name} stream must be a non-empty one-dimensional array")
    if not np.isin(stream, (0, 1)).all():
        raise BitError(f"{name} stream holds values other than 0 and 1")
    return stream


def align(sent, received, skip):
    """Compare received[skip:] with the run of sent bits that it matches best.

    The first skip received bits are the pipeline filling and are not judged.
    Returns (start, errors, checked): received[skip + i] is compared with
    sent[start + i] for every i below checked.
    """
    sent = check_bits(sent, "sent")
    received = check_bits(received, "received")
    checked = received.size - skip
    if skip < 0 or checked <= 0 or checked > sent.size:
        raise BitError("the sent stream is shorter than the received bits to check")
    window = received[skip:]
    best = None
    for start in range(sent.size - checked + 1):
        errors = int(np.count_nonzero(window != sent[start : start + checked]))
        if best is None or errors < best[1]:
            best = (start, errors)
    return best[0], best[1], checked
