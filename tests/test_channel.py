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
