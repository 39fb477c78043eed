"""The first steps of the model and lane benches, which every later deck on the slicer bus builds
on: the front end's AC response and boost code, a phase clock's pin loads, the bus's clocked steady
state, and the full-swing deck's bits and clock placement."""

from dataclasses import dataclass

import numpy as np

import spice
from spice import fail, log, params, run, wave
from model import ctle
from model.prbs import prbs7
from model.rate import TCK, UI
from model.timing import crossing_delays

SPINE = 50e-15             # clock spine wire estimate, lane_core
TMAX = 20e-12              # time-step limit of the decks on the line


# front end: AC at every code

@dataclass(frozen=True)
class Ac:
    bus_rest: float         # bus common mode at the operating point, V
    corners: tuple          # couplings' corners, Hz
    codes: dict             # code -> t, h, f, H, Hpad, eye, h0, h1, instant
    cal_gain: float
    pick: int               # the boost code with the widest one-tap eye


def step_ac(bench):
    """Transfer from the transmitter's EMF to the slicer bus at every boost code, the bus loaded by
    twelve StrongARMs in reset. The AC symbol response reads the eye 15 to 20 % above the
    transistors at full swing; it ranks the codes, fits the front end's poles and zeros and gives
    the couplings' corners."""
    text = run(bench, "ac")
    rest = spice.echoed(text, "acop").get("bus_cm")
    if rest is None:
        fail("the AC deck printed no bus common mode")
    d = wave(bench, "aclf")
    corners = ctle.coupling_corners(d["frequency"], d["br"] + 1j * d["bi"])
    codes = {}
    for code in range(8):
        d = wave(bench, f"ac_c{code}")
        f, H = d["frequency"], d["br"] + 1j * d["bi"]
        t, h = ctle.mid_band_response(f, H, corners)
        screen = ctle.screen_eye(t, h)
        codes[code] = dict(t=t, h=h, f=f, H=H, Hpad=d["padr"] + 1j * d["padi"], **screen)
        log(f"boost {code} (AC): h0 {screen['h0'] * 1e3:.1f} mV, h1 {screen['h1'] * 1e3:+.1f} mV, one-tap eye "
            f"{screen['eye'] * 1e3:.1f} mV at {screen['instant'] * 1e12:.0f} ps")
    d = wave(bench, "accal")
    cal = ctle.cal_short_gain(codes[7]["f"], codes[7]["H"], d["frequency"], d["br"] + 1j * d["bi"])
    pick = max(range(8), key=lambda c: codes[c]["eye"])
    log(f"bus common mode at rest {rest:.3f} V; coupling corners " + ", ".join(f"{x / 1e3:.0f}" for x in corners)
        + f" kHz; cal_short gain {cal:.3g}; boost code {pick}")
    return Ac(rest, corners, codes, cal, pick)


# clock pins

@dataclass(frozen=True)
class Pins:
    pair: float             # a slicer pair's clock pin, F
    strongarm: float        # a StrongARM's
    mux: float              # a dfe_mux's
    demux: float            # the demux's clock input
    delay: float            # bench edge to clk_buf's output, s

    def load(self, strongarms=0, pair=False, mux=False, demux=False):
        """The rest of a phase clock's load in lane_core (a slicer pair, the error slicer's StrongARM,
        the demux's pin and the spine), for a deck that holds STRONGARMS StrongARMs standing for the
        error slicer's or the pair's, the PAIR itself, a lone dfe_mux (MUX) or the DEMUX's pin."""
        c = SPINE + self.strongarm * (1 - strongarms)
        c += 0 if pair else self.pair - (self.mux if mux else 0)
        c += 0 if demux else self.demux
        if c < SPINE:
            fail(f"clock load {c * 1e15:.1f} fF below the spine's")
        return c


def step_clocks(bench):
    """One phase clock through its driver and clk_buf into a slicer pair, the error slicer's
    StrongARM, a lone dfe_mux and the demux's clock input, each behind a 0 V meter. The charge each pin takes on
    the rising edge gives its capacitance, which stands for the pins that a deck leaves out."""
    run(bench, "clocks")
    c = wave(bench, "clocks")
    t = c["time"]
    edge = 0.6e-9
    window = (t > edge - 0.1e-9) & (t < edge + 0.4e-9)
    pins = {}
    for name, vec in (("pair", "i(vmpr)"), ("strongarm", "i(vmsa)"), ("mux", "i(vmmx)"), ("demux", "i(vmdm)")):
        if vec not in c:
            fail(f"clock pin current {vec} missing")
        pins[name] = float(np.trapezoid(c[vec][window], t[window]) / bench.vdd)
    if min(pins.values()) <= 0:
        fail(f"clock pin charge with the wrong sign: {pins}")
    delay = crossing_delays(t, c["v(ckb)"], bench.vdd / 2, rising=True, reference=[edge])[0]
    log(f"clock pins: slicer pair {pins['pair'] * 1e15:.1f} fF, StrongARM {pins['strongarm'] * 1e15:.1f} fF, "
        f"dfe_mux {pins['mux'] * 1e15:.1f} fF, demux {pins['demux'] * 1e15:.1f} fF; bench edge to clk_buf output "
        f"{delay * 1e12:.1f} ps")
    return Pins(pins["pair"], pins["strongarm"], pins["mux"], pins["demux"], float(delay))


# the bus's clocked steady state

SETTLE_CYCLES = 4          # clock cycles averaged for the bus's common mode
SETTLE_TOL = 5e-3          # largest common-mode shift a deck on the real bus may show
SETTLE_SLOPE = 0.93        # the clocked mean's change for a change of the starting value


def step_settle(bench, ac, pins):
    """The bus's starting value for every deck on the real bus. Clocked, the StrongARMs draw a
    different gate charge on average than at the operating point, and bus_couple's 300 kohm
    recharges the difference over about a microsecond, far longer than any deck. One short run on
    an idle line, started at rest, measures the bus's mean after the first cycle, and the starting
    value is moved by the shift over SETTLE_SLOPE, so that the mean sits at rest as in a lane that
    has run for a while. The slope's spread over the corners (0.92 to 0.95) leaves under 1 mV,
    and every deck that starts there checks its own mean against SETTLE_TOL."""
    first = 0.5e-9
    include = params(**spice.boost_params(ac.pick), first=first, cload=pins.load(strongarms=3), bus_ic=ac.bus_rest,
                     bus_rest=ac.bus_rest, t_from=first + TCK, t_stop=first + (1 + SETTLE_CYCLES) * TCK)
    mean = spice.meas_value(run(bench, "settle", include), "bus_mean")
    start = ac.bus_rest + (ac.bus_rest - mean) / SETTLE_SLOPE
    log(f"settle: clocked mean {mean:.4f} V from rest at {ac.bus_rest:.4f} V; decks start the bus at {start:.4f} V")
    return start


def check_settled(name, bus_cm, rest):
    shift = bus_cm - rest
    if abs(shift) > SETTLE_TOL:
        fail(f"{name}: the bus's mean common mode {bus_cm:.4f} V lies {shift * 1e3:+.1f} mV from rest "
             f"({rest:.4f} V); the deck does not start at the bus's steady state")
    return abs(shift)


# full-swing deck

FIT_BITS = 48              # bus samples that fit the cursors, per sampling offset
FIT_PRE = 3                # cursors fitted before the main one
FIT_POST = 10              # and after it; the later ones come from the AC response and the couplings


@dataclass(frozen=True)
class FullSwingPlan:
    code: int               # the AC screen's boost code
    delay: float            # its main cursor after the transmitter's edge, s
    lo: int                 # first fitted cursor
    hi: int                 # last fitted cursor
    bits: np.ndarray        # PRBS7, 0 or 1
    placement: float        # phase 0's first bench edge, s
    t_stop: float


def full_swing_plan(ac, pins, t_tx0):
    """The full-swing deck's code, fitted cursors, bits, clock placement and stop, for a transmitter
    whose first bit leaves at T_TX0."""
    code = ac.pick
    delay = ac.codes[code]["instant"]
    main = int(np.floor(delay / UI))
    lo, hi = main - FIT_PRE, main + FIT_POST
    if lo < 1:
        fail(f"full swing: the main cursor {delay * 1e12:.0f} ps after the transmitter leaves no room for "
             f"{FIT_PRE} cursors before it")
    bits = prbs7(FIT_BITS + hi + 4)
    placement = t_tx0 + delay - (pins.delay + 15e-12) + 4 * UI * (max(lo - 8, 0) // 4)
    t_stop = t_tx0 + (lo + FIT_BITS) * UI + 0.1e-9
    return FullSwingPlan(code, delay, lo, hi, bits, placement, t_stop)
