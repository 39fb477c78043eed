"""The symbol response at the slicer bus and its cursors."""

from dataclasses import dataclass
from functools import cached_property

import numpy as np

from model.rate import UI


def finite_array(name, values, length=None, minimum=1):
    """A 1-D float array with no NaN or infinity, or ValueError."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} values against {length}")
    return array


@dataclass(frozen=True, eq=False)
class SymbolResponse:
    """h(t), the bus's differential response (V) to one +1 symbol whose edge leaves the transmitter at
    t = 0 (s). Symbols are +1 for a one and -1 for a zero, so the bus for bits b_n sent at n UI is

        v(t) = sum_n (2 b_n - 1) h(t - n UI).

    Inside the window t[0] .. t[-1] h is the sampled waveform, linearly interpolated. After it, out
    to t_end, h is the high-pass tail of the AC couplings (see `model.ctle.with_tail`)

        h(t) = sum_j a_j exp(-w_j (t - t[-1])),

    and h = 0 before t[0] and after t_end.
    """

    t: np.ndarray
    h: np.ndarray
    tail_amplitudes: tuple = ()
    tail_rates: tuple = ()
    t_end: float = None
    ui: float = UI

    def __post_init__(self):
        t = finite_array("response t", self.t, minimum=2)
        h = finite_array("response h", self.h, length=t.size)
        if np.any(np.diff(t) <= 0):
            raise ValueError("response t: not strictly increasing")
        amplitudes = tuple(float(a) for a in self.tail_amplitudes)
        rates = tuple(float(w) for w in self.tail_rates)
        if len(amplitudes) != len(rates):
            raise ValueError("response tail: amplitudes and rates differ in number")
        if not all(np.isfinite(amplitudes)) or not all(np.isfinite(rates)) or any(w <= 0 for w in rates):
            raise ValueError("response tail: rates must be positive and every value finite")
        t_end = float(t[-1]) if self.t_end is None else float(self.t_end)
        if not np.isfinite(t_end) or t_end < t[-1]:
            raise ValueError(f"response t_end {t_end} lies inside the window")
        if not (np.isfinite(self.ui) and self.ui > 0):
            raise ValueError(f"response ui {self.ui}: must be positive")
        object.__setattr__(self, "t", t)
        object.__setattr__(self, "h", h)
        object.__setattr__(self, "tail_amplitudes", amplitudes)
        object.__setattr__(self, "tail_rates", rates)
        object.__setattr__(self, "t_end", t_end)
        object.__setattr__(self, "ui", float(self.ui))

    @property
    def window_end(self):
        return float(self.t[-1])

    def __call__(self, times):
        """h at any times (s)."""
        x = np.asarray(times, dtype=float)
        out = np.zeros(x.shape)
        inside = (x >= self.t[0]) & (x <= self.t[-1])
        out[inside] = np.interp(x[inside], self.t, self.h)
        after = (x > self.t[-1]) & (x <= self.t_end)
        if self.tail_rates and np.any(after):
            age = x[after] - self.t[-1]
            out[after] = sum(a * np.exp(-w * age) for a, w in zip(self.tail_amplitudes, self.tail_rates))
        return out

    def cursor_range(self, instant):
        """First and last k for which instant + k UI lies within t[0] .. t_end."""
        first = int(np.ceil((self.t[0] - instant) / self.ui - 1e-9))
        last = int(np.floor((self.t_end - instant) / self.ui + 1e-9))
        if first > 0 or last < 0:
            raise ValueError(f"sampling instant {instant:.4g} s lies outside the response")
        return first, last

    @cached_property
    def _tail_steps(self):
        """exp(-w_j i UI) for every tail cursor i, one column a mode."""
        steps = np.arange(int((self.t_end - self.t[-1]) / self.ui) + 2)
        return np.exp(-np.outer(steps * self.ui, self.tail_rates))

    def cursors(self, instant):
        """(k, h_k) with h_k = h(instant + k UI) for every k the response covers, where k = 0 is the
        main cursor and k = 1 the first post-cursor."""
        first, last = self.cursor_range(instant)
        k = np.arange(first, last + 1)
        if not self.tail_rates:
            return k, self(instant + k * self.ui)
        # tail cursors from one table of decays, since tens of thousands of them are asked per instant
        split = int(np.floor((self.t[-1] - instant) / self.ui + 1e-9)) + 1
        inside = k[k < split]
        start = np.exp(-np.array(self.tail_rates) * (instant + split * self.ui - self.t[-1]))
        tail = self._tail_steps[:last + 1 - split] @ (np.array(self.tail_amplitudes) * start)
        return k, np.concatenate((self(instant + inside * self.ui), tail))

    def peak_instant(self):
        """The time of the largest h in the window."""
        return float(self.t[int(np.argmax(self.h))])
