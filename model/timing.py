"""Edges, delays and capture windows read from simulated waveforms."""

import numpy as np

from model.rate import UI

TCK = 4 * UI


def crossings(t, v, level, rising=True):
    """Times at which V crosses LEVEL upwards (or downwards), by linear interpolation."""
    v = np.asarray(v) - level
    if rising:
        i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        i = np.where((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def crossing_delays(t, v, level, rising, reference, window=TCK / 2):
    """For each reference time, the delay to the first crossing within WINDOW after it (NaN if none)."""
    tc = crossings(t, v, level, rising)
    out = []
    for r in np.atleast_1d(reference):
        after = tc[(tc >= r) & (tc < r + window)]
        out.append(after[0] - r if len(after) else np.nan)
    return np.array(out)


def crossing_times_after(t, v, level, starts, window):
    """For each start, the delay to the first crossing of LEVEL either way within WINDOW (NaN if none)."""
    tc = np.sort(np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False))))
    out = []
    for s in starts:
        after = tc[(tc >= s) & (tc < s + window)]
        out.append(after[0] - s if len(after) else np.nan)
    return np.array(out)


def capture_slacks(t, data, clock, level, start):
    """Least setup slack (clock rise less the data's last change before it) and least hold slack
    (the data's first change after the rise less the rise) over the rises after START. A rise
    with no change on one side within a clock period counts a full period there."""
    rises = crossings(t, clock, level, True)
    rises = rises[rises > start]
    changes = np.sort(np.concatenate((crossings(t, data, level, True), crossings(t, data, level, False))))
    if len(rises) == 0:
        return None, None
    setup, hold = [], []
    for r in rises:
        before = changes[(changes <= r) & (changes > r - TCK)]
        after = changes[(changes > r) & (changes < r + TCK)]
        setup.append(r - before[-1] if len(before) else TCK)
        hold.append(after[0] - r if len(after) else TCK)
    return min(setup), min(hold)


def flop_timing(t, d, edges, vdd):
    """Setup and hold time of the demux flop from the two probes. Each cycle's data edge lies x
    before (setup probe) or y after (hold probe) the clock's rise at the flop. The flop must take
    the value after the edge (setup) or before it (hold), with clock-to-q no more than 10 % above
    its value far from the edge. The setup (hold) time is the smallest x (y) that does."""
    clock = crossings(t, d["v(pp)"], vdd / 2, True)
    out = {}
    for name, q, kind in (("ds", "v(qs)", "setup"), ("dh", "v(qh)", "hold")):
        data = np.sort(np.concatenate((crossings(t, d[f"v({name})"], vdd / 2, True),
                                       crossings(t, d[f"v({name})"], vdd / 2, False))))
        qt = np.sort(np.concatenate((crossings(t, d[q], vdd / 2, True), crossings(t, d[q], vdd / 2, False))))
        rows = []
        for e in edges[1:]:
            c = clock[(clock > e) & (clock < e + TCK / 2)]
            de = data[(data > e - TCK / 2) & (data < e + TCK / 2)]
            if len(c) != 1 or len(de) != 1:
                continue
            c, de = c[0], de[0]
            q_after = np.interp(c + TCK / 2, t, d[q]) > vdd / 2
            new = np.interp(de + 100e-12, t, d[f"v({name})"]) > vdd / 2
            qc = qt[(qt > c) & (qt < c + TCK / 2)]
            cq = qc[0] - c if len(qc) else np.nan
            slack = c - de if kind == "setup" else de - c
            right = q_after == new if kind == "setup" else q_after != new
            rows.append((slack, right, cq))
        if len(rows) < 6:
            raise ValueError(f"flop {kind} probe: only {len(rows)} usable cycles")
        rows.sort()
        far = [cq for s, r, cq in rows[-4:] if r and np.isfinite(cq)]
        if not far:
            raise ValueError(f"flop {kind} probe: no clean capture far from the edge")
        limit = 1.1 * np.median(far)
        good = [s for s, r, cq in rows if r and np.isfinite(cq) and cq <= limit]
        bad = [s for s, r, cq in rows if not (r and np.isfinite(cq) and cq <= limit)]
        if not bad or not good:
            raise ValueError(f"flop {kind} probe: the sweep did not cross the flop's window")
        # smallest slack that is clean, with every larger one clean too
        worst_bad = max(bad)
        clean = [s for s in good if s > worst_bad]
        if not clean:
            raise ValueError(f"flop {kind} probe: no clean capture above the last failing one")
        out[kind] = min(clean)
    return out


def mux_hold_time(t, d, edges, vdd):
    """The dfe_mux latch's hold: the smallest delay, from the clock's fall at the mux's ck pin to its
    select's change, at which d still keeps the select's value from before the change."""
    fall = crossings(t, d["v(ckbp)"], vdd / 2, False)
    sel = np.sort(np.concatenate((crossings(t, d["v(dsel)"], vdd / 2, True), crossings(t, d["v(dsel)"], vdd / 2, False))))
    rows = []
    for e in edges[1:]:
        f = fall[(fall > e + UI) & (fall < e + 3 * UI)]
        s = sel[(sel > e + UI) & (sel < e + 3 * UI)]
        if len(f) != 1 or len(s) != 1:
            continue
        before = np.interp(s[0] - 30e-12, t, d["v(dsel)"]) > vdd / 2
        kept = np.interp(e + 3.5 * UI, t, d["v(dmx)"]) > vdd / 2
        rows.append((s[0] - f[0], kept == before))
    if len(rows) < 6:
        raise ValueError(f"dfe_mux hold probe: only {len(rows)} usable cycles")
    rows.sort()
    bad = [y for y, ok in rows if not ok]
    good = [y for y, ok in rows if ok]
    if not bad or not good:
        raise ValueError("dfe_mux hold probe: the sweep did not cross the latch's closing")
    clean = [y for y in good if y > max(bad)]
    if not clean:
        raise ValueError("dfe_mux hold probe: no clean hold above the last failing one")
    return min(clean)


def sampled_where(t, clock, level, first_edge, window):
    """Mean delay of CLOCK's rising crossings after its bench edges (first_edge + m TCK) within WINDOW."""
    tc = crossings(t, clock, level, True)
    tc = tc[(tc > window[0]) & (tc < window[1])]
    if len(tc) < 10:
        raise ValueError("too few clock edges in the lane")
    bench = first_edge + np.round((tc - first_edge) / TCK) * TCK
    return float(np.mean(tc - bench))
