"""The slicer as the model sees it: its DAC's thresholds, its sampling instant and its sensitivity."""

from dataclasses import dataclass

import numpy as np

from model.response import finite_array

DAC_CODES = np.arange(-64, 64)


def dac_table(thresholds):
    """The code-to-threshold table (V) as an array indexed by code + 64, from a mapping
    {code: threshold} over exactly the codes -64 .. 63 or from 128 values in code order."""
    if isinstance(thresholds, dict):
        codes = sorted(int(code) for code in thresholds)
        if codes != list(DAC_CODES):
            raise ValueError(f"DAC table: codes must be exactly -64 .. 63, got {len(codes)} codes")
        thresholds = [thresholds[code] for code in DAC_CODES]
    return finite_array("DAC table", thresholds, length=DAC_CODES.size)


@dataclass(frozen=True)
class DacLinearity:
    """threshold(code) ~ offset + step code over code_lo .. code_hi (least squares), and the largest
    departure from that line in steps."""

    step: float
    offset: float
    inl_lsb: float
    code_lo: int
    code_hi: int

    def figures(self, prefix="dac"):
        return {f"{prefix}_step_mv": self.step * 1e3, f"{prefix}_offset_mv": self.offset * 1e3,
                f"{prefix}_inl_lsb": self.inl_lsb}


def dac_linearity(table, code_lo=-64, code_hi=63):
    """Step, offset and INL of a DAC table over the codes code_lo .. code_hi:

        (step, offset) = argmin sum_c (T(c) - offset - step c)^2
        INL = max_c |T(c) - offset - step c| / |step|
    """
    table = dac_table(table)
    if not -64 <= code_lo < code_hi <= 63:
        raise ValueError(f"DAC linearity: code range {code_lo} .. {code_hi}")
    codes = np.arange(code_lo, code_hi + 1)
    values = table[codes + 64]
    step, offset = np.polyfit(codes, values, 1)
    if step == 0:
        raise ValueError("DAC linearity: the table does not move with the code")
    inl = np.max(np.abs(values - offset - step * codes)) / abs(step)
    return DacLinearity(float(step), float(offset), float(inl), int(code_lo), int(code_hi))


def bits_of_code(code, width=7):
    """The bits of a two's-complement code, bit 0 first."""
    return [(int(code) >> i) & 1 for i in range(width)]


@dataclass(frozen=True)
class BitWeights:
    """A binary DAC as out(code) = base + sum_i w_i b_i(code), with the largest misfit (V) over the
    codes it was fitted on."""

    base: float
    weights: tuple
    residual: float

    def __call__(self, code):
        return self.base + float(np.dot(self.weights, bits_of_code(code)))

    def table(self):
        return np.array([self(code) for code in DAC_CODES])


def bit_weights(outputs):
    """Least-squares bit weights from a mapping {code: output (V)}. The codes must include zero and
    each bit alone, with at least one more to check the sum:

        out(code) = base + sum_i w_i b_i(code),  b_i the two's-complement bits (b_6 = 1 below zero)
    """
    codes = sorted(int(c) for c in outputs)
    if any(not -64 <= c <= 63 for c in codes):
        raise ValueError(f"bit weights: codes {codes} outside -64 .. 63")
    needed = {0, 1, 2, 4, 8, 16, 32, -64}
    if not needed <= set(codes) or len(codes) < 9:
        raise ValueError(f"bit weights: need zero, each bit alone and one more, got {codes}")
    a = np.array([[1.0] + bits_of_code(c) for c in codes])
    y = finite_array("bit weights", [outputs[c] for c in codes])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    residual = float(np.max(np.abs(a @ coef - y)))
    return BitWeights(float(coef[0]), tuple(float(x) for x in coef[1:]), residual)


def check_decisions(name, decisions, length):
    decisions = np.asarray(decisions)
    if decisions.shape != (length,):
        raise ValueError(f"{name}: {decisions.size} decisions against {length} inputs")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError(f"{name}: decisions must be 0 or 1")
    return decisions.astype(bool)


def threshold_from_ramp(vin, decisions):
    """The input-referred threshold (V) from a ramp's decisions: the split between inputs that
    disagrees least with "zero below, one above",

        i* = argmin_i ( #ones among vin < vin_i + #zeros among vin >= vin_i ),
        threshold = (vin_(i*-1) + vin_i*) / 2,

    with the inputs in ascending order (the middle split where several tie). A ramp whose
    decisions never turn from zeros to ones raises ValueError.
    """
    vin = finite_array("ramp vin", vin, minimum=2)
    decisions = check_decisions("ramp decisions", decisions, vin.size)
    order = np.argsort(vin, kind="stable")
    vin, ones = vin[order], decisions[order].astype(int)

    ones_below = np.concatenate(([0], np.cumsum(ones)))
    zeros_above = np.concatenate((np.cumsum((1 - ones)[::-1])[::-1], [0]))
    cost = ones_below + zeros_above
    tied = np.flatnonzero(cost == cost.min())
    split = int(tied[len(tied) // 2])
    if split == 0 or split == vin.size:
        raise ValueError("ramp: the decisions never turn from zeros to ones")
    return float(0.5 * (vin[split - 1] + vin[split]))


def threshold_from_servo(vin, decisions):
    """The input-referred threshold (V) from a servo's decisions: the middle between the highest
    input decided a zero and the lowest decided a one,

        threshold = ( max{vin_i : d_i = 0} + min{vin_i : d_i = 1} ) / 2.

    Where the decisions agree with one threshold, this is the middle of the gap that brackets it.
    Where a slicer's threshold follows its own previous decision, the two overlap, and this is the
    middle of that band. Decisions that never give both a zero and a one raise ValueError.
    """
    vin = finite_array("servo vin", vin, minimum=2)
    decisions = check_decisions("servo decisions", decisions, vin.size)
    if decisions.all() or not decisions.any():
        raise ValueError("servo: the decisions never give both a zero and a one")
    return float(0.5 * (vin[~decisions].max() + vin[decisions].min()))


def sensitivity(inputs, arrivals, available):
    """The smallest input (V) whose decision reaches the retimed bit in time.

    Each measurement is an input (either polarity) and the time its decision arrived (s; infinity
    for one that never did). Per magnitude the later polarity counts. The sensitivity lies between
    the largest magnitude that arrived late, a_late, and the next one up, a_ok, and all above it
    must arrive in time. Between them the arrival is interpolated on a log scale of the input,

        t(a) = t_late + (t_ok - t_late) ln(a / a_late) / ln(a_ok / a_late),   t(a*) = available,

    never extrapolated: measurements that do not bracket it raise ValueError.
    """
    inputs = finite_array("sensitivity inputs", inputs, minimum=2)
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.shape != inputs.shape or np.any(np.isnan(arrivals)) or np.any(arrivals == -np.inf):
        raise ValueError("sensitivity: arrivals must match the inputs, with no NaN")
    if not (np.isfinite(available) and available > 0):
        raise ValueError(f"sensitivity: time available {available}")
    magnitude = np.abs(inputs)
    if np.any(magnitude == 0):
        raise ValueError("sensitivity: a zero input has no log")

    levels = np.unique(magnitude)
    latest = np.array([arrivals[magnitude == a].max() for a in levels])
    late = latest > available
    if not late.any():
        raise ValueError("sensitivity: every input arrived in time, so nothing brackets the sensitivity")
    last_late = int(np.flatnonzero(late)[-1])
    if last_late == levels.size - 1:
        raise ValueError("sensitivity: the largest input arrived late, so nothing brackets the sensitivity")

    a_late, a_ok = levels[last_late], levels[last_late + 1]
    t_late, t_ok = latest[last_late], latest[last_late + 1]
    if np.isinf(t_late):
        return float(a_ok)
    fraction = (t_late - available) / (t_late - t_ok)
    return float(np.exp(np.log(a_late) + fraction * np.log(a_ok / a_late)))


@dataclass(frozen=True)
class InlaneTable:
    """In-lane thresholds against the DACs' DC values:

        T_k(c, b) = g DAC(c) + o_k,b        DFE slicers of phase k, used after previous bit b
        T_e(c)    = g_e DAC_e(c) + o_e      the error slicer

    One gain g for every DFE slicer, and offsets o_k,b for each phase k = 0..3 (offsets[k] is
    (o_k,1, o_k,0)). error_pct is the worst measured threshold's distance from its DAC's DC value,
    in per cent of that value, and worst is that row."""

    gain: float
    offsets: tuple
    gain_err: float
    offset_err: float
    error_pct: float
    worst: tuple

    def dfe(self, dc, previous, phase):
        return self.gain * dc + self.offsets[phase][0 if previous else 1]

    def error(self, dc):
        return self.gain_err * dc + self.offset_err

    def shared(self):
        """True when every phase takes the same offsets."""
        return len(set(self.offsets)) == 1


def fit_inlane(rows, table_of_phase, resolution):
    """The InlaneTable from measured rows, each (kind, phase, dc, threshold, previous) with kind
    "dfe" or "error". TABLE_OF_PHASE names, for each of the four phases, the measured phase whose
    offsets it takes. By least squares,

        T = g DAC + o_k,b   over the DFE rows, one o_k,b a measured phase k and previous bit b,
        T = g_e DAC_e + o_e over the error rows.

    The DFE rows need both previous bits on every measured phase, and two DAC values after one
    previous bit on one phase; the error rows two DAC values. Where the measured phases' offsets lie
    within RESOLUTION (V) of each other for both previous bits, the phases do not differ by more
    than the measurement tells, and one offset a previous bit is fitted over all of them."""
    dfe = [r for r in rows if r[0] == "dfe"]
    err = [r for r in rows if r[0] == "error"]
    if len(dfe) + len(err) != len(rows):
        raise ValueError("in-lane table: a row is neither dfe nor error")
    finite_array("in-lane thresholds", [r[3] for r in rows] + [r[2] for r in rows])
    if any(r[2] == 0 for r in rows):
        raise ValueError("in-lane table: a DAC value of zero has no relative error")
    phases = sorted({r[1] for r in dfe})
    if len(table_of_phase) != 4 or any(p not in phases for p in table_of_phase):
        raise ValueError(f"in-lane table: phases {list(table_of_phase)} take tables of phases not measured "
                         f"({phases})")
    if any({bool(r[4]) for r in dfe if r[1] == p} != {True, False} for p in phases):
        raise ValueError("in-lane table: a measured phase lacks a previous bit")

    def solve(groups):
        keys = sorted({groups(r) for r in dfe})
        a = np.array([[r[2]] + [float(groups(r) == key) for key in keys] for r in dfe])
        if np.linalg.matrix_rank(a) < a.shape[1]:
            raise ValueError("in-lane table: the rows do not determine the gain and every offset")
        (g, *o), *_ = np.linalg.lstsq(a, np.array([r[3] for r in dfe]), rcond=None)
        return float(g), {key: float(x) for key, x in zip(keys, o)}

    g, own = solve(lambda r: (r[1], bool(r[4])))
    if all(abs(own[(p, b)] - own[(q, b)]) <= resolution for p in phases for q in phases for b in (True, False)):
        g, common = solve(lambda r: bool(r[4]))
        own = {(p, b): common[b] for p in phases for b in (True, False)}
    offsets = tuple((own[(p, True)], own[(p, False)]) for p in table_of_phase)

    ae = np.array([[r[2], 1.0] for r in err])
    if len(err) < 2 or np.linalg.matrix_rank(ae) < 2:
        raise ValueError("in-lane table: the error rows do not determine its gain and offset")
    (ge, oe), *_ = np.linalg.lstsq(ae, np.array([r[3] for r in err]), rcond=None)
    worst = max(rows, key=lambda r: abs(r[3] - r[2]) / abs(r[2]))
    error = abs(worst[3] - worst[2]) / abs(worst[2]) * 100
    return InlaneTable(g, offsets, float(ge), float(oe), float(error), tuple(worst))


def arrival_at(curve, amplitude, column):
    """Latest arrival (column 1: at d, 3: at the SR latch) at AMPLITUDE, interpolated on a log scale of
    the input within the amplitudes measured and held at the nearest one outside them."""
    pts = sorted((c[0], c[column]) for c in curve)
    a = np.clip(amplitude, pts[0][0], pts[-1][0])
    xs = np.log([p[0] for p in pts])
    ys = np.array([p[1] for p in pts])
    if not np.all(np.isfinite(ys)):
        finite = np.isfinite(ys)
        if a < pts[int(np.argmax(finite))][0]:
            return np.inf
        xs, ys = xs[finite], ys[finite]
    return float(np.interp(np.log(a), xs, ys))


def sensitivity_of(curve, deadline):
    """sensitivity on the measured (amplitude, latest arrival) pairs. When every amplitude
    arrives in time the sensitivity lies below the smallest one measured, which is returned as
    its bound, because a simulation resolves no smaller input."""
    amplitudes = np.array([c[0] for c in curve])
    arrivals = np.array([c[1] for c in curve])
    if np.all(arrivals <= deadline):
        return float(amplitudes.min())
    return sensitivity(amplitudes, arrivals, deadline)


def away_from_zero(code, least=5):
    """A code at least LEAST from 0 on its own side, so that a relative threshold error means something."""
    if abs(code) >= least:
        return int(code)
    return least if code > 0 else -least


def threshold_codes(h0, h1, step, step_err):
    """Codes spanning those the logic can choose, for a pulse of H0 and H1 (V) and DAC steps STEP
    and STEP_ERR. The +h1 and -h1 slicers take codes 6 either side of +-h1, and the error slicer the
    levels of a one after a one and after a zero."""
    c_h1 = int(round(h1 / step))
    plus = sorted({away_from_zero(c_h1 - 6), away_from_zero(c_h1 + 6)})
    minus = sorted({away_from_zero(-c_h1 - 6), away_from_zero(-c_h1 + 6)})
    levels = sorted((h0 + h1, h0 - h1))
    err = [int(np.clip(round(x / step_err), -64, 63)) for x in levels]
    if err[0] == err[1]:
        err[1] += 4
    for group in (plus, minus):
        if len(group) < 2:
            raise ValueError(f"threshold codes {group}: two different codes are needed for a gain")
    return plus, minus, err


def pair_codes(plus, minus, least_span=10):
    """The +h1 and -h1 codes (P, M) that a slicer pair holds while its thresholds are measured after
    either previous bit, from the codes PLUS and MINUS of threshold_codes: of the pairs at least
    LEAST_SPAN codes apart, so that the two give a gain, the one nearest zero (smallest
    max(|P|, |M|), then smallest |P| + |M|)."""
    pairs = [(int(p), int(m)) for p in plus for m in minus if abs(p - m) >= least_span]
    if not pairs:
        raise ValueError(f"pair codes: no +h1 code of {list(plus)} lies {least_span} codes from a -h1 code of "
                         f"{list(minus)}")
    return min(pairs, key=lambda pm: (max(abs(pm[0]), abs(pm[1])), abs(pm[0]) + abs(pm[1])))

