"""The lane's received bits: the demux's words as a stream, aligned once to the bits sent."""

import numpy as np

from model.timing import crossings


def demux_stream(t, q, clk300, level):
    """The demux's words, read just before each clk300 rising edge (they launch on the falling one),
    q0 first: one bit stream."""
    rises = crossings(t, clk300, level, True)
    if len(rises) < 2:
        raise ValueError("the demux's clk300 never ran")
    words = [[np.interp(r - 50e-12, t, qi) > level for qi in q] for r in rises]
    return np.array(words, dtype=int).reshape(-1)


def compare(stream, sent, first, count):
    """Align the received stream once to the bits sent (the lag with the fewest mismatches over
    sent[first : first + count]) and count every mismatch there. Returns (errors, lag), or
    (None, None) when the stream is too short to hold them at any lag."""
    stream = np.asarray(stream)
    sent = np.asarray(sent)
    if first < 0 or count < 1 or first + count > len(sent):
        raise ValueError(f"compare: bits {first}..{first + count - 1} not among the {len(sent)} sent")
    best = None
    for lag in range(-len(stream), len(stream) + 1):
        idx = np.arange(first, first + count) - lag
        if idx.min() < 0 or idx.max() >= len(stream):
            continue
        err = int(np.sum(stream[idx] != sent[first:first + count]))
        if best is None or err < best[0]:
            best = (err, lag)
    return best if best else (None, None)
