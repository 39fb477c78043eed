"""The channel model against an independent scikit-rf line of the same RLGC, the written network
against the model, the netlists against their generator and ngspice, and the channel's measurements."""

import os
import subprocess
import sys

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import channel, vectfit  # noqa: E402
import channel_post  # noqa: E402
import channel_timestep  # noqa: E402

F = np.linspace(10e6, 10e9, 400)


def skrf_channel(version):
    """Line, connector, line, built by scikit-rf from R, L, G, C alone."""
    freq = skrf.Frequency.from_f(F, unit="Hz")
    r, ell, g, c = channel.rlgc(F)
    w = 2 * np.pi * F
    z, y = r + 1j * w * ell, g + 1j * w * c
    line = DefinedGammaZ0(frequency=freq, z0_port=50, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    port = DefinedGammaZ0(frequency=freq, z0_port=50, z0=50)
    length = channel.VERSIONS[version].length
    a = line.line(channel.CONNECTOR_AT * length, unit="m")
    conn = port.inductor(channel.CONN_L) ** port.shunt_capacitor(channel.CONN_C) ** port.inductor(channel.CONN_L)
    b = line.line((1 - channel.CONNECTOR_AT) * length, unit="m")
    return a ** conn ** b


@pytest.mark.parametrize("version", [16, 19])
def test_s21_matches_scikit_rf(version):
    ref = skrf_channel(version).s[:, 1, 0]
    ours = channel.s21(F, version)
    assert np.max(np.abs(ours - ref) / np.abs(ref)) < 1e-6


def test_rlgc_at_nyquist():
    r, ell, g, c = channel.rlgc(channel.F0)
    w = 2 * np.pi * channel.F0
    assert r == pytest.approx(channel.RDC + channel.RS * np.sqrt(channel.F0))
    assert c == pytest.approx(channel.C_F0)
    assert g == pytest.approx(w * channel.C_F0 * channel.TAND)
    assert np.sqrt(channel.L_EXT / channel.C_F0) == pytest.approx(50.0)


@pytest.mark.parametrize("version,lo,hi", [(16, 16.0, 16.5), (19, 19.0, 19.5)])
def test_loss_in_specification(version, lo, hi):
    assert lo <= channel.loss_db(channel.F0, version)[0] <= hi
    network = -20 * np.log10(abs(channel.line_s21(channel.F0, version)[0]))
    assert lo <= network <= hi


@pytest.mark.parametrize("version,loss", [(16, 16.20), (19, 19.20)])
def test_network_loss_at_nyquist(version, loss):
    assert -20 * np.log10(abs(channel.line_s21(channel.F0, version)[0])) == pytest.approx(loss, abs=0.01)


@pytest.mark.parametrize("version", [16, 19])
def test_network_follows_model(version):
    """The written network's S21 from 1 kHz, where the board coupling's corner is fitted, to 3 GHz."""
    f = np.logspace(3, np.log10(3e9), 300)
    assert np.max(np.abs(channel.line_s21(f, version) / channel.s21(f, version) - 1)) < 1e-3


def group_delay(h, f, df=1e6):
    return -(np.angle(h(f + df) / h(f - df))) / (4 * np.pi * df)


@pytest.mark.parametrize("version,t_lines,delay", [(16, 9.179e-9, 9.50e-9), (19, 10.880e-9, 11.25e-9)])
def test_delay(version, t_lines, delay):
    """The T lines hold 6.30 ns/m, and the fitted H the rest of the group delay at 1.2 GHz."""
    assert channel.line_delay(version) == pytest.approx(t_lines, abs=1e-12)
    model = group_delay(lambda f: channel.s21(f, version), channel.F0)
    network = group_delay(lambda f: channel.line_s21(f, version), channel.F0)
    assert model == pytest.approx(delay, abs=0.02e-9)
    assert network == pytest.approx(model, abs=1e-12)


def test_pulse_response_is_causal_and_delayed():
    t = np.arange(2 ** 17) * 1e-12  # 131 ns: long enough that the FFT's wrap-around stays below 3e-4
    v = channel.pulse_response(t, channel.trapezoid_pulse(t, 150e-12), 16)
    delay = channel.VERSIONS[16].length * np.sqrt(channel.L_EXT * channel.C_F0)
    assert np.max(np.abs(v[t < 0.9 * delay])) < 1e-3 * v.max()
    assert 0.95 * delay < t[np.argmax(v)] < delay + 1e-9


@pytest.mark.parametrize("version", [16, 19])
def test_network_pulse_against_fft(version):
    t = np.arange(2 ** 18) * 1e-12
    emf = channel.trapezoid_pulse(t, 150e-12, amplitude=2.0)
    f = np.fft.rfftfreq(len(t), 1e-12)
    model = channel.respond(t, emf, channel.s21(f, version) / 2)
    network = channel.respond(t, emf, channel.line_s21(f, version) / 2)
    keep = t < 30e-9
    assert np.max(np.abs(network - model)[keep]) < 1e-3 * model.max()


@pytest.mark.parametrize("version", [16, 19])
def test_fits_are_passive(version):
    """|H| below 1 and Re Zc positive, from 1 Hz to 1 THz, so that the network makes no energy."""
    f = np.logspace(0, 12, 4000)
    for run in channel.runs(version):
        _, h = channel.fit_propagation(run)
        assert np.max(np.abs(h(f))) < 1
    assert np.min(channel.fit_impedance()(f).real) > 0


@pytest.mark.parametrize("version", [16, 19])
def test_ngspice_ac_matches_written_network(version, tmp_path):
    """ngspice's AC analysis of the committed netlist, 1 kHz to 3 GHz, against `line_s21`."""
    deck = "\n".join([
        f"* channel{version} AC",
        f".include {channel.netlist_path(version)}",
        "Vp e_p 0 DC 0 AC 1", "Vn e_n 0 DC 0 AC 1 180", "Rp e_p a_p 50", "Rn e_n a_n 50",
        f"X a_p a_n b_p b_n channel{version}", "Rlp b_p 0 50", "Rln b_n 0 50",
        ".control", "ac dec 10 1e3 3e9", "let h = v(b_p) - v(b_n)", "wrdata ac.txt h", ".endc", ".end", ""])
    (tmp_path / "ac.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    res = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    d = np.loadtxt(tmp_path / "ac.txt")
    f, h = d[:, 0], d[:, 1] + 1j * d[:, 2]
    assert len(f) > 60
    assert np.max(np.abs(h / channel.line_s21(f, version) - 1)) < 2e-4


# the shortened delay

def ngspice_ac(tmp_path, version, early, load="Clp b_p 0 1p\nCln b_n 0 1p", netlist=None):
    """The AC transfer of NETLIST (the committed one by default), 1 kHz to 3 GHz, at EARLY, its
    receiver end loaded by LOAD beside the 50 ohm."""
    deck = "\n".join([
        f"* channel{version} AC, early {early}",
        f".include {netlist or channel.netlist_path(version)}",
        "Vp e_p 0 DC 0 AC 1", "Vn e_n 0 DC 0 AC 1 180", "Rp e_p a_p 50", "Rn e_n a_n 50",
        f"X a_p a_n b_p b_n channel{version} early={early:.9g}", "Rlp b_p 0 50", "Rln b_n 0 50", load,
        ".control", "ac dec 10 1e3 3e9", "let h = v(b_p) - v(b_n)", "wrdata ac.txt h", ".endc", ".end", ""])
    (tmp_path / "ac.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    res = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    if res.returncode != 0 or "error" in (res.stdout + res.stderr).lower():
        raise RuntimeError(res.stdout + res.stderr)
    d = np.loadtxt(tmp_path / "ac.txt")
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def advance_error(f, full, short, early):
    return np.abs(short / (full * np.exp(2j * np.pi * f * early)) - 1)


@pytest.mark.parametrize("version,early", [(16, 8e-9), (19, 8e-9), (19, 9.8e-9)])
def test_early_only_advances_the_transfer(version, early, tmp_path):
    """With early, the transfer is the full one times exp(+j 2 pi f early), from 1 kHz, where the
    line is a mismatched RC, to 3 GHz, and into a receiver that reflects (1 pF beside its 50 ohm)."""
    f, full = ngspice_ac(tmp_path, version, 0.0)
    g, short = ngspice_ac(tmp_path, version, early)
    assert len(f) > 60 and np.array_equal(f, g)
    assert np.max(advance_error(f, full, short, early)) < 1e-6
    model = channel.line_s21(f, version, early)
    assert np.max(advance_error(f, channel.line_s21(f, version), model, early)) < 1e-12


def test_plain_shorter_line_would_not_do(tmp_path):
    """The same check catches a line that is simply shorter. At 10 MHz, where Zc is 60 ohm, the line
    reflects at both of its 50 ohm ends, and with both T lines 8 ns shorter those echoes come back
    early. The transfer moves by 1.6 %."""
    shorter = tmp_path / "shorter16.sp"
    shorter.write_text(open(channel.netlist_path(16)).read().replace("*(1+cut)}", "*(1-cut)}"))
    f, full = ngspice_ac(tmp_path, 16, 0.0, load="", netlist=shorter)
    _, short = ngspice_ac(tmp_path, 16, 8e-9, load="", netlist=shorter)
    moved = advance_error(f, full, short, 8e-9)[np.argmin(np.abs(f - 10e6))]
    assert 1e-2 < moved < 0.1


@pytest.mark.parametrize("early", [-1e-9, 8.2e-9])
def test_early_out_of_range_is_refused(early, tmp_path):
    with pytest.raises(RuntimeError, match="rror"):
        ngspice_ac(tmp_path, 16, early)
    with pytest.raises(ValueError):
        channel.line_s21(channel.F0, 16, early)


def test_early_limit():
    assert channel.early_limit(16) == pytest.approx(8.179e-9, abs=1e-12)
    assert channel.early_limit(19) == pytest.approx(9.880e-9, abs=1e-12)
    assert channel.check_early(16, 0.0) == 0.0
    assert channel.check_early(16, channel.early_limit(16)) == pytest.approx(1 - 1e-9 / channel.line_delay(16))


# the runs' passivity and the DC point

MODES = ("even at end 1", "even at end 2", "odd at end 1", "odd at end 2")
MODE_SWEEP = "dec 100 1e-3 1e12"  # 1 mHz to 1 THz, 1,501 points, 2.3 % apart at every frequency
MODE_POINTS = 1501


def run_ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    out = res.stdout + res.stderr
    if res.returncode != 0 or "error" in out.lower() or "could not find" in out.lower():
        raise RuntimeError(out)


def mode_deck(netlist, subckt):
    """Each mode's sources drive their own copy of SUBCKT (ports p1 p2). An admittance is the current
    into a port over its voltage: -i(V) at +1 V, i(V) at -1 V."""
    values = ["let ye1 = -i(ve1)", "let ye2 = -i(ve2)", "let yo1 = -i(vo1)", "let yo2 = i(vo2)"]
    return "\n".join([
        f"* mode admittances of {subckt}",
        f".include {netlist}",
        "Ve1 e1 0 DC 1 AC 1", "Ve2 e2 0 DC 1 AC 1", f"Xe e1 e2 {subckt}",
        "Vo1 o1 0 DC 1 AC 1", "Vo2 o2 0 DC -1 AC 1 180", f"Xo o1 o2 {subckt}",
        ".control", "op", *values, "wrdata op.txt ye1 ye2 yo1 yo2",
        f"ac {MODE_SWEEP}", *values, "wrdata ac.txt ye1 ye2 yo1 yo2", ".endc", ".end", ""])


def read_modes(folder):
    """(f, Re Y) from the deck's outputs: f with 0 first, Re Y a column for each of MODES. wrdata
    writes the scale before every vector, a real one at the operating point and a complex one in AC."""
    try:
        op = np.loadtxt(folder / "op.txt", ndmin=2)
        ac = np.loadtxt(folder / "ac.txt", ndmin=2)
    except (OSError, ValueError) as e:
        raise ValueError(f"mode admittances: {e}") from e
    if op.shape != (1, 8) or ac.shape != (MODE_POINTS, 12):
        raise ValueError(f"mode admittances: {op.shape} at DC and {ac.shape} in AC")
    f = ac[:, 0]
    if not (np.all(np.isfinite(op)) and np.all(np.isfinite(ac)) and f[0] > 0 and np.all(np.diff(f) > 0)
            and all(np.array_equal(ac[:, 3 * k], f) for k in range(4))):
        raise ValueError("mode admittances: non-finite values or a broken frequency column")
    real = np.vstack([op[0, 1::2], ac[:, 1::3]])
    return np.concatenate([[0.0], f]), real


def mode_admittance(folder, netlist, subckt):
    """The real part of the even- and odd-mode admittance at each end of SUBCKT in NETLIST, by
    ngspice: at DC from the operating point, then from MODE_SWEEP. For a symmetric reciprocal run
    even is Y11 + Y12 and odd Y11 - Y12. A run's parameter cut is left at 0. It turns Y12 and Y21
    by opposite phases, which leaves the eigenvalues of Y + Y^H, so the run's passivity, as they are."""
    run_ngspice(folder, mode_deck(netlist, subckt))
    return read_modes(folder)


def least(f, real):
    """(least real part, its frequency, its mode)."""
    i, k = np.unravel_index(np.argmin(real), real.shape)
    return real[i, k], f[i], MODES[k]


@pytest.mark.parametrize("version", [16, 19])
def test_runs_are_passive(version, tmp_path):
    """Every run of the written netlist absorbs power in either mode, from DC to 1 THz. Near DC the
    real part of the even mode is the line's dielectric loss, 2 % of its susceptance, so a fit that
    misses the susceptance's phase by that much below its band goes negative there."""
    for run in (1, 2):
        name = f"channel{version}_run{run}"
        f, real = mode_admittance(tmp_path, channel.netlist_path(version), name)
        value, at, mode = least(f, real)
        print(f"{name}: least real part {value:.4g} S, {mode}, at {at:.4g} Hz")
        assert value >= 0, f"{name}: {value:.3g} S {mode} at {at:.4g} Hz"


PI_TWO_PORT = """.subckt pi p1 p2
Rs p1 p2 10
Rg1 p1 0 {g1}
Rg2 p2 0 {g2}
C1 p1 0 1p
.ends
"""


def test_mode_admittance_known_answer(tmp_path):
    """A pi of 10 ohm with 1 kohm and 2 kohm to ground: even 1/Rg, odd 1/Rg + 2/Rs, at every
    frequency, the capacitor notwithstanding. The least is the same with the ends swapped."""
    for g1, g2 in ((1e3, 2e3), (2e3, 1e3)):
        (tmp_path / "pi.sp").write_text(PI_TWO_PORT.format(g1=g1, g2=g2))
        f, real = mode_admittance(tmp_path, tmp_path / "pi.sp", "pi")
        assert len(f) == MODE_POINTS + 1 and f[0] == 0 and f[-1] == pytest.approx(1e12)
        expected = [1 / g1, 1 / g2, 1 / g1 + 0.2, 1 / g2 + 0.2]
        for k in range(4):
            assert real[:, k] == pytest.approx(expected[k], rel=1e-6)
        value, _, mode = least(f, real)
        assert value == pytest.approx(5e-4, rel=1e-6)
        assert mode == ("even at end 2" if g2 > g1 else "even at end 1")


def test_mode_admittance_finds_a_narrow_dip(tmp_path):
    """A 1 Mohm shunt beside a series -100 ohm, 100 H and 125 nF, which resonate at 45 Hz. The real
    part is 1e-6 S at DC and far from 45 Hz, and below zero only within about 20 % of it."""
    (tmp_path / "dip.sp").write_text(".subckt dip p1 p2\nRs p1 p2 10\nRp p1 0 1e6\nRn p1 x -100\n"
                                     "Ln x y 100\nCn y 0 1.25e-7\n.ends\n")
    f, real = mode_admittance(tmp_path, tmp_path / "dip.sp", "dip")
    value, at, mode = least(f, real)
    assert value < -1e-4 and 40 < at < 50 and mode == "even at end 1"
    assert real[0, 0] == pytest.approx(1e-6, rel=1e-6)
    assert np.all(real[(f < 30) | (f > 70), 0] > 0)


def test_mode_admittance_refuses_bad_input(tmp_path):
    with pytest.raises(RuntimeError):
        mode_admittance(tmp_path, tmp_path / "missing.sp", "pi")
    (tmp_path / "pi.sp").write_text(PI_TWO_PORT.format(g1=1e3, g2=1e3))
    with pytest.raises(RuntimeError):
        mode_admittance(tmp_path, tmp_path / "pi.sp", "no_such_run")
    mode_admittance(tmp_path, tmp_path / "pi.sp", "pi")
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    (tmp_path / "ac.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_modes(tmp_path)
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_modes(tmp_path)
    (tmp_path / "op.txt").unlink()
    with pytest.raises(ValueError):
        read_modes(tmp_path)


def dc_series_resistance(folder, netlist, subckt):
    """The series resistance (ohm) at DC of the two-port SUBCKT (ports a b), by ngspice's operating
    point: 1 V at a, b held at 0 V, and the current that b takes. It is the ABCD entry B, which shunt
    paths at either port leave alone."""
    run_ngspice(folder, "\n".join([
        f"* DC series resistance of {subckt}", f".include {netlist}",
        "Va a 0 DC 1", "Vb b 0 DC 0", f"X a b {subckt}",
        ".control", "op", "let ib = i(vb)", "wrdata op.txt ib", ".endc", ".end", ""]))
    try:
        current = np.loadtxt(folder / "op.txt", ndmin=2)
    except (OSError, ValueError) as e:
        raise ValueError(f"DC series resistance: {e}") from e
    if current.shape != (1, 2) or not np.isfinite(current[0, 1]) or current[0, 1] <= 0:
        raise ValueError(f"DC series resistance: no current through {subckt} ({current.ravel()})")
    return 1 / current[0, 1]


@pytest.mark.parametrize("version", [16, 19])
def test_dc_series_resistance(version, tmp_path):
    """The written leg, and the fits it is written from, hold the line's Rdc len within 1 %."""
    line = channel.RDC * channel.VERSIONS[version].length
    written = dc_series_resistance(tmp_path, channel.netlist_path(version), f"channel{version}_leg")
    print(f"channel{version}_leg: DC series resistance {written:.4f} ohm, line {line:.4f} ohm")
    assert written == pytest.approx(line, rel=1e-2)
    assert channel.line_dc_resistance(version) == pytest.approx(line, rel=1e-2)
    assert channel.line_s21(0.0, version)[0] == pytest.approx(2 / (2 + line / channel.Z_REF), rel=2e-3)


def test_dc_series_resistance_known_answer(tmp_path):
    """10 ohm between 100 ohm shunts reads 10 ohm, not the 9.09 ohm that b's short alone would give."""
    (tmp_path / "two.sp").write_text(".subckt pi a b\nRs a b 10\nRga a 0 100\nRgb b 0 100\n.ends\n"
                                     ".subckt plain a b\nR a b 14.57\n.ends\n")
    assert dc_series_resistance(tmp_path, tmp_path / "two.sp", "pi") == pytest.approx(10.0, rel=1e-9)
    assert dc_series_resistance(tmp_path, tmp_path / "two.sp", "plain") == pytest.approx(14.57, rel=1e-9)


def test_dc_series_resistance_refuses_bad_input(tmp_path):
    with pytest.raises(RuntimeError):
        dc_series_resistance(tmp_path, tmp_path / "missing.sp", "plain")
    (tmp_path / "open.sp").write_text(".subckt open a b\nRa a 0 100\nRb b 0 100\n.ends\n")
    with pytest.raises(ValueError):
        dc_series_resistance(tmp_path, tmp_path / "open.sp", "open")
    (tmp_path / "minus.sp").write_text(".subckt minus a b\nE b2 0 a 0 -1\nR b2 b 10\n.ends\n")
    with pytest.raises(ValueError):
        dc_series_resistance(tmp_path, tmp_path / "minus.sp", "minus")


# the netlists on disk

def test_same_netlist():
    assert channel.same_netlist("R1 a b 5.51261e-10", "R1 a b 5.52645e-10")
    assert not channel.same_netlist("R1 a b 5.51e-10", "R1 a b 1.102e-9")
    assert not channel.same_netlist("R1 a b 5.51e-10", "R1 a c 5.51e-10")
    assert not channel.same_netlist("R1 a b 5.51e-10", "R1 a b")
    assert not channel.same_netlist("R1 a b 5.51e-10", "R1 a b -5.51e-10")


@pytest.mark.parametrize("version", [16, 19])
def test_netlist_on_disk_is_generated(version):
    with open(channel.netlist_path(version)) as fh:
        text = fh.read()
    assert channel.same_netlist(text, channel.netlist(version)), "run: python3 model/channel.py --write"
    assert text.startswith("* GENERATED by `python3 model/channel.py --write`")
    assert f".subckt channel{version} a_p a_n b_p b_n" in text
    lines = text.splitlines()
    assert sum(line.startswith("T") for line in lines) == 4  # a T line each way a run, two runs a leg
    assert all("rel=10" in line for line in lines if line.startswith("T"))
    assert f".subckt channel{version} a_p a_n b_p b_n early=0" in text
    assert len(lines) < 1000


# vector fitting

def test_vectfit_recovers_known_rational():
    known = vectfit.Rational(np.array([-2 * np.pi * 1e6, complex(-2 * np.pi * 1e8, 2 * np.pi * 1e9),
                                       complex(-2 * np.pi * 1e8, -2 * np.pi * 1e9)]),
                             np.array([3e6, complex(1e9, -4e8), complex(1e9, 4e8)]), 0.5)
    f = np.logspace(4, 10, 300)
    start = vectfit.start_poles(real=[1e5], pairs=[3e9])
    fitted = vectfit.fit(f, known(f), np.ones_like(f), start, constant=True)
    assert np.sort_complex(fitted.poles) == pytest.approx(np.sort_complex(known.poles), rel=1e-6)
    assert fitted.constant == pytest.approx(0.5, rel=1e-6)
    g = np.logspace(3, 11, 50)
    assert np.max(np.abs(fitted(g) - known(g))) < 1e-6


def test_vectfit_holds_the_dc_value():
    """Held to its own DC value, the fit is as good as a free one, with or without a constant. Held
    to another value, it lands on that exactly."""
    known = vectfit.Rational(np.array([-2 * np.pi * 1e6, -2 * np.pi * 1e9]), np.array([3e6, -2e9]), 0.5)
    at_dc = known(0.0)[0].real
    f = np.logspace(2, 10, 300)
    start = vectfit.start_poles(real=[1e4, 1e8])
    for constant in (True, False):
        target = at_dc if constant else at_dc - 0.5
        data = known(f) - (0 if constant else 0.5)
        fitted = vectfit.fit(f, data, np.ones_like(f), start, constant=constant, dc=target)
        assert fitted(0.0)[0].real == pytest.approx(target, rel=1e-12)
        assert np.max(np.abs(fitted(f) - data)) < 1e-6
    fitted = vectfit.fit(f, known(f), np.ones_like(f), start, dc=at_dc + 0.1)
    assert fitted(0.0)[0].real == pytest.approx(at_dc + 0.1, rel=1e-12)
    with pytest.raises(ValueError):
        vectfit.fit(f, known(f), np.ones_like(f), start, dc=np.nan)


def test_vectfit_refuses_bad_input():
    f = np.logspace(4, 10, 50)
    start = vectfit.start_poles(real=[1e5, 1e8])
    with pytest.raises(ValueError):
        vectfit.fit(f, np.ones(49), np.ones(50), start)
    with pytest.raises(ValueError):
        vectfit.fit(f, np.full(50, np.nan), np.ones(50), start)
    with pytest.raises(ValueError):
        vectfit.fit(-f, np.ones(50), np.ones(50), start)


# the channel bench's post script

def model_pulse(scale=1.0, stop=channel_post.T_STOP):
    t = np.arange(0, stop + 1e-13, 1e-12)
    full = np.arange(channel_post.N_FFT) * channel_post.DT
    emf = channel.trapezoid_pulse(full, channel_post.T_START, amplitude=channel_post.EMF_DIFF)
    return t, scale * channel.pulse_response(full, emf, 16)[:len(t)]


def test_post_known_answers():
    t, v = model_pulse()
    peak, peak_sim, error = channel_post.pulse_error(t, v)
    assert peak == pytest.approx(0.3317, abs=2e-4)
    assert error < 1e-6
    t, v = model_pulse(scale=0.5)
    assert channel_post.pulse_error(t, v)[2] == pytest.approx(50.0, abs=0.01)


def test_post_refuses_short_or_garbled_runs(tmp_path, monkeypatch):
    t, v = model_pulse(stop=20e-9)
    with pytest.raises(ValueError):
        channel_post.pulse_error(t, v)
    t, v = model_pulse()
    v[100] = np.nan
    with pytest.raises(ValueError):
        channel_post.pulse_error(t, v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        channel_post.main()
    (tmp_path / "channel_pulse.txt").write_text("0 0\n1e-12 x\n")
    with pytest.raises(SystemExit):
        channel_post.main()


# the time-step comparison's measurements

def test_timestep_largest_difference():
    t_fine = np.arange(0, 10e-9, 10e-12)
    t_coarse = np.arange(0, 10e-9, 20e-12)
    a = 0.1 * np.sin(2 * np.pi * 1e8 * t_fine)
    b = 0.1 * np.sin(2 * np.pi * 1e8 * t_coarse) + np.where(t_coarse > 6e-9, 3e-3, 0)
    diff = channel_timestep.largest_difference(t_fine, a, t_coarse, b, 1e-9, 9e-9)
    assert diff == pytest.approx(3e-3, abs=1e-5)
    assert channel_timestep.largest_difference(t_coarse, b, t_fine, a, 1e-9, 9e-9) == pytest.approx(diff)
    with pytest.raises(channel_timestep.TimestepError):
        channel_timestep.largest_difference(t_fine, a, t_coarse, b, 1e-9, 11e-9)


def test_timestep_best_shift_sign():
    t = np.arange(0, 10e-9, 5e-12)
    b = np.tanh((t - 4e-9) / 100e-12)
    late = np.tanh((t - 4e-9 - 7e-12) / 100e-12)
    shift, rms = channel_timestep.best_shift(t, late, t, b, 1e-9, 9e-9)
    assert shift == pytest.approx(7e-12, abs=0.5e-12)
    assert rms < 1e-3
    assert channel_timestep.best_shift(t, b, t, late, 1e-9, 9e-9)[0] == pytest.approx(-7e-12, abs=0.5e-12)
    with pytest.raises(channel_timestep.TimestepError):
        channel_timestep.best_shift(t, np.tanh((t - 4.2e-9) / 100e-12), t, b, 1e-9, 9e-9)


def test_timestep_counts():
    text = "Transient iterations = 7426\nTransient timepoints = 2113\nTransient iterations for the last time point = 0\n"
    assert channel_timestep.counts(text) == (7426, 2113)
    with pytest.raises(channel_timestep.TimestepError):
        channel_timestep.counts("Transient iterations = 7426\n")


def test_timestep_rms_difference():
    t_fine = np.arange(0, 10e-9, 10e-12)
    t_coarse = np.arange(0, 10e-9, 20e-12)
    a = 0.1 * np.sin(2 * np.pi * 1e8 * t_fine)
    b = 0.1 * np.sin(2 * np.pi * 1e8 * t_coarse) + np.where(t_coarse > 5e-9, 4e-3, 0)
    rms = channel_timestep.rms_difference(t_fine, a, t_coarse, b, 1e-9, 9e-9)
    assert rms == pytest.approx(4e-3 * np.sqrt(0.5), rel=0.01)
    assert channel_timestep.rms_difference(t_coarse, b, t_fine, a, 1e-9, 9e-9) == pytest.approx(rms)
    with pytest.raises(channel_timestep.TimestepError):
        channel_timestep.rms_difference(t_fine, a, t_coarse, b, 0.5e-9, 10.5e-9)


def test_timestep_deck_holds_the_full_swing_circuit(tmp_path, monkeypatch):
    channel_timestep.check_deck()
    for name in ("full_swing", channel_timestep.DECK):
        text = open(os.path.join(channel_timestep.spice.DECKS, name + ".sp")).read()
        if name != "full_swing":
            text = text.replace("cload={cload}", "cload=0")
        (tmp_path / (name + ".sp")).write_text(text)
    monkeypatch.setattr(channel_timestep.spice, "DECKS", str(tmp_path))
    with pytest.raises(channel_timestep.TimestepError):
        channel_timestep.check_deck()
    (tmp_path / (channel_timestep.DECK + ".sp")).write_text("* empty\n.control\n.endc\n")
    with pytest.raises(channel_timestep.TimestepError):
        channel_timestep.check_deck()


def test_timestep_plain_cut(tmp_path):
    text = open(channel_timestep.plain_cut(16, str(tmp_path))).read()
    assert text.count("*(1-cut)}") == 4 and "*(1+cut)}" not in text
