"""Bit-level lane for the logic bench, one 32-bit word at a time."""
import json
import math
from dataclasses import dataclass, field

import numpy as np

from model.prbs import PRBS7_PERIOD, prbs7

WORD_BITS = 32
PHASES = 4
ROWS = WORD_BITS // PHASES          # samples of one phase in a word
SLICERS = 9                         # 0..3 +h1 of phases 0..3, 4..7 -h1, 8 the error slicer
CODES = 128                         # two's complement codes -64..63
NOISE_BLOCK = 2048                  # words of noise drawn at once


def _number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise ValueError(f"plant: {name} must be a finite number, not {value!r}")
    return float(value)


def _numbers(value, name, length=None):
    if not isinstance(value, (list, tuple, np.ndarray)) or len(value) == 0:
        raise ValueError(f"plant: {name} must be a non-empty list")
    value = list(value)
    if length is not None and len(value) != length:
        raise ValueError(f"plant: {name} needs {length} values, has {len(value)}")
    return np.array([_number(v, f"{name}[{i}]") for i, v in enumerate(value)])


def read_params(path):
    """plant.json as a checked dict. A missing file, key or garbled value raises."""
    with open(path) as handle:
        try:
            raw = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"plant: {path} is not JSON: {error}") from error
    return check_params(raw)


def check_params(raw):
    if not isinstance(raw, dict):
        raise ValueError("plant: parameters must be a JSON object")
    need = ["cursors_mv", "main_index", "dac_dfe_mv", "dac_err_mv", "offsets_mv",
            "noise_mv_rms", "sensitivity_mv", "cal_short_gain", "seed"]
    missing = [key for key in need if key not in raw]
    if missing:
        raise ValueError(f"plant: missing {', '.join(missing)}")
    params = dict(raw)
    params["cursors_mv"] = _numbers(raw["cursors_mv"], "cursors_mv")
    main = raw["main_index"]
    if isinstance(main, bool) or not isinstance(main, int) or not 0 <= main < len(params["cursors_mv"]):
        raise ValueError(f"plant: main_index {main!r} is not an index of cursors_mv")
    params["dac_dfe_mv"] = _numbers(raw["dac_dfe_mv"], "dac_dfe_mv", CODES)
    params["dac_err_mv"] = _numbers(raw["dac_err_mv"], "dac_err_mv", CODES)
    params["offsets_mv"] = _numbers(raw["offsets_mv"], "offsets_mv", SLICERS)
    for name in ("noise_mv_rms", "sensitivity_mv", "cal_short_gain"):
        params[name] = _number(raw[name], name)
        if params[name] < 0:
            raise ValueError(f"plant: {name} must not be negative")
    seed = raw["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"plant: seed {seed!r} is not an integer")
    return params


@dataclass
class Codes:
    """The logic's outputs that the lane sees, codes as signed integers."""
    cp: list = field(default_factory=lambda: [0] * PHASES)
    cm: list = field(default_factory=lambda: [0] * PHASES)
    ce: int = 0
    cal_short: bool = False
    frc_en: bool = False
    frc_sel: bool = False


class Plant:
    """bus[n] = sum_i c[i] s[n - (i - main)], s = +-1 for data and 0 for an idle line;
    decision = bus + noise > dac(code) + offset, late when closer than the sensitivity."""

    def __init__(self, params):
        self.params = check_params(params)
        self.cursors = self.params["cursors_mv"].copy()
        self.main = self.params["main_index"]
        self.dac_dfe = self.params["dac_dfe_mv"]
        self.dac_err = self.params["dac_err_mv"]
        self.offsets = self.params["offsets_mv"].copy()
        self.noise_rms = self.params["noise_mv_rms"]
        self.sensitivity = self.params["sensitivity_mv"]
        self.leak = self.params["cal_short_gain"]
        self.rng = np.random.default_rng(self.params["seed"])
        self.sequence = prbs7(PRBS7_PERIOD)
        self.position = 0
        self.transmitting = False
        self.flip_next = False
        self.sent = []                  # data bits sent, for the tests
        # symbols from n0 - (L - 1) + main to n0 + 31 + main, n0 the next word's first bit
        self.history = np.zeros(len(self.cursors) + WORD_BITS - 1)
        self.previous_plus = [0] * PHASES
        self.previous_minus = [0] * PHASES
        self.previous_error = 0
        self.last_bit = 0
        self.noise = None
        self.noise_row = NOISE_BLOCK

    # Transmitter
    def set_transmitter(self, on):
        self.transmitting = bool(on)

    def inject_error(self):
        """Flip the next data bit on the line, while the sequence itself runs on."""
        self.flip_next = True

    def _symbols(self, count):
        if not self.transmitting:
            return np.zeros(count)
        index = (self.position + np.arange(count)) % PRBS7_PERIOD
        bits = self.sequence[index].astype(np.int64)
        self.position = (self.position + count) % PRBS7_PERIOD
        self.sent.extend(bits.tolist())
        if self.flip_next:
            bits[0] ^= 1
            self.flip_next = False
        return 2.0 * bits - 1.0

    def bus(self):
        """The slicer bus at the next word's 32 sampling instants (mV)."""
        self.history = np.concatenate((self.history[WORD_BITS:], self._symbols(WORD_BITS)))
        return np.convolve(self.history, self.cursors, mode="valid")

    def _noise(self):
        if self.noise_row >= NOISE_BLOCK:
            self.noise = self.rng.standard_normal((NOISE_BLOCK, SLICERS, ROWS)) * self.noise_rms
            self.noise_row = 0
        block = self.noise[self.noise_row]
        self.noise_row += 1
        return block

    def word(self, codes):
        """One demux word for the given codes: (q, e), q bit n the n-th bit received and e bit r
        the error slicer's decision on bit 4 r."""
        bus = self.bus()
        if codes.cal_short:
            bus = bus * self.leak
        phase_bus = bus.reshape(ROWS, PHASES).T            # [phase, row]
        noise = self._noise()

        plus = np.array([self.dac_dfe[c + 64] for c in codes.cp]) + self.offsets[0:4]
        minus = np.array([self.dac_dfe[c + 64] for c in codes.cm]) + self.offsets[4:8]
        error = self.dac_err[codes.ce + 64] + self.offsets[8]
        x_plus = phase_bus + noise[0:4] - plus[:, None]
        x_minus = phase_bus + noise[4:8] - minus[:, None]
        x_error = phase_bus[0] + noise[8] - error

        # a late slicer's retimed bit is its own previous decision
        d_plus, q_plus = self._retime(x_plus, self.previous_plus)
        d_minus, q_minus = self._retime(x_minus, self.previous_minus)
        d_error, q_error = self._retime(x_error[None, :], [self.previous_error])
        self.previous_plus = d_plus[:, -1].tolist()
        self.previous_minus = d_minus[:, -1].tolist()
        self.previous_error = int(d_error[0, -1])

        # phase k's mux takes the +h1 slicer after a one (phase k-1's latched decision)
        dp, dm, qp, qm = (a.T.ravel().tolist() for a in (d_plus, d_minus, q_plus, q_minus))
        forced = codes.frc_en
        last = self.last_bit
        q_word = 0
        for n in range(WORD_BITS):
            select = codes.frc_sel if forced else last
            if select:
                last, out = dp[n], qp[n]
            else:
                last, out = dm[n], qm[n]
            q_word |= out << n
        self.last_bit = last

        e_word = 0
        for r, bit in enumerate(q_error[0].tolist()):
            e_word |= bit << r
        return q_word, e_word

    def _retime(self, x, previous):
        decided = (x > 0).astype(np.int64)
        late = np.abs(x) < self.sensitivity
        before = np.concatenate((np.array(previous, dtype=np.int64)[:, None], decided[:, :-1]), axis=1)
        return decided, np.where(late, before, decided)


def read_codes(path):
    """codes.json from the logic's training: the state, and when DONE every code in range."""
    try:
        with open(path) as f:
            codes = json.load(f)
    except (OSError, ValueError) as e:
        raise ValueError(f"codes.json unreadable: {e}") from e
    if not isinstance(codes, dict) or "state" not in codes:
        raise ValueError("codes.json holds no state")
    if codes["state"] != "DONE":
        return codes
    for key, length in (("cp", 4), ("cm", 4), ("trim", 9)):
        value = codes.get(key)
        if not isinstance(value, list) or len(value) != length or not all(isinstance(x, int) for x in value):
            raise ValueError(f"codes.json: {key} = {value!r}")
    for key in ("ce", "h1_code"):
        if not isinstance(codes.get(key), int):
            raise ValueError(f"codes.json: {key} = {codes.get(key)!r}")
    for c in codes["cp"] + codes["cm"] + [codes["ce"]] + codes["trim"]:
        if not -64 <= c <= 63:
            raise ValueError(f"codes.json: code {c} outside -64..63")
    return codes


def trim_code_error(idle, live):
    """The largest difference in codes between two trainings' trims, slicer by slicer. Both must be
    read_codes' result of a training that ended in DONE."""
    for name, codes in (("idle", idle), ("live", live)):
        if not isinstance(codes, dict) or codes.get("state") != "DONE":
            raise ValueError(f"trim_code_error: the {name} training did not end in DONE")
        trim = codes.get("trim")
        if not isinstance(trim, list) or len(trim) != SLICERS \
                or not all(isinstance(c, int) and not isinstance(c, bool) for c in trim):
            raise ValueError(f"trim_code_error: the {name} training's trim is {trim!r}")
    return max(abs(a - b) for a, b in zip(idle["trim"], live["trim"]))
