"""Running the benches' ngspice decks and reading what they write."""

import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model.rate import UI  # noqa: E402
from model.slicer import bits_of_code  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "decks")
LEVELS = ["ctle.sp", "slicer_pair.sp", "err_slicer.sp", "lane_front.sp", "lane_core.sp", "lane.sp"]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TX_SWING = 0.45            # V of EMF per side, 0.9 Vppd into a matched 100 ohm load
TX_RISE = 60e-12           # 20-80 %

LOG = None


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    """Where and at what this run is."""
    dir: str
    corner: str
    vdd: float
    name: str
    circuits: str


def fail(msg):
    raise BenchError(msg)


def log(msg, tag="lane"):
    line = f"[{tag} {time.strftime('%H:%M:%S')}] {msg}"
    print(line, file=sys.stderr, flush=True)
    if LOG:
        LOG.write(line + "\n")
        LOG.flush()


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spiceinit(workdir):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for osdi in OSDI:
        path = os.path.join(pdk, osdi)
        if not os.path.exists(path):
            fail(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def write_corner(workdir, header, netlist, circuits, channel_file=None, channel=None, early=0.0):
    """corner.inc, which every deck includes first: the corner's models, the cells' netlist, the
    levels above them (after the netlist, because ngspice keeps a subcircuit's first definition),
    the bench parts, the slicer pair at fixed codes and the line the decks call `line`, its delay
    shortened by EARLY (s)."""
    files = [header, netlist] + [os.path.join(circuits, x) for x in LEVELS] + [os.path.join(DECKS, "parts.sp")]
    if channel_file:
        files.append(channel_file)
    for f in files:
        if not os.path.exists(f):
            fail(f"missing {f}")
    lines = [".option klu"] + [f".include {f}" for f in files]
    pair = subckt_text(netlist, "slicer_pair") or subckt_text(os.path.join(circuits, "slicer_pair.sp"), "slicer_pair")
    lines.append(static_pair(pair)[0])
    if channel:
        shorter = f" early={early:.6g}" if early else ""
        lines += [".subckt line tx_p tx_n rx_p rx_n", f"Xch tx_p tx_n rx_p rx_n {channel}{shorter}", ".ends line"]
    with open(os.path.join(workdir, "corner.inc"), "w") as f:
        f.write("\n".join(lines) + "\n")


def params(**values):
    """.param lines for a deck's include file."""
    out = []
    for name, value in values.items():
        if isinstance(value, (int, np.integer)):
            out.append(f".param {name} = {int(value)}")
        else:
            out.append(f".param {name} = {float(value):.9g}")
    return "\n".join(out)


def run(bench, name, include="", deck=None):
    """run_deck in the bench's folder."""
    return run_deck(bench.dir, name, include, deck)


def wave(bench, name):
    """The waves that the deck NAME wrote to NAME.txt in the bench's folder."""
    return read_wrdata(os.path.join(bench.dir, name + ".txt"))


def newton_iterations(text):
    """The Newton iterations that `rusage totiter` printed in an ngspice log, or None."""
    m = re.search(r"Total iterations\s*=\s*(\d+)", text)
    return int(m.group(1)) if m else None


def run_deck(workdir, name, include, deck=None, timeout=3600):
    """Copy benches/decks/DECK.sp into the run folder as NAME.sp beside NAME.inc (INCLUDE, which the
    deck includes), run ngspice on it there and fail on any error. Returns the log's text."""
    deck = deck or name
    source = os.path.join(DECKS, deck + ".sp")
    if not os.path.exists(source):
        fail(f"missing deck {source}")
    path = os.path.join(workdir, name + ".sp")
    with open(source) as f:
        text = f.read()
    if deck != name:
        # the same deck run twice in one folder: each run includes its own file
        text = text.replace(f".include {deck}.inc", f".include {name}.inc")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, name + ".inc"), "w") as f:
        f.write(include.rstrip() + "\n")
    logf = os.path.join(workdir, name + ".log")
    errf = os.path.join(workdir, name + ".err")
    start = cpu_seconds()
    # Standard error goes to its own file, so that its notes cannot split a printed line.
    with open(logf, "w") as out, open(errf, "w") as err:
        try:
            res = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, stdout=out, stderr=err,
                                 timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"ngspice {name} ran past {timeout} s")
    text = open(logf, errors="replace").read()
    errs = open(errf, errors="replace").read()
    bad = [line for line in (text + "\n" + errs).splitlines()
           if re.search(r"\berror\b|doAnalyses|op failed|aborted|"
                        r"timestep too small|no such vector|not found", line, re.I)
           and "is not found, not saving" not in line]
    if res.returncode != 0 or bad:
        fail(f"ngspice {name} failed (rc {res.returncode}): " + "; ".join(bad[:5]))
    iterations = newton_iterations(text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    log(f"ngspice {name}: {cpu_seconds() - start:.1f} s of CPU"
        + (f", {iterations} iterations" if iterations is not None else "")
        + (f", {points.group(1)} time points" if points and points.group(1) != "0" else ""))
    return text


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_PASSIVES = ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna")


def netlist_lines(path, seen=()):
    """The lines of a netlist and of every file it .includes, continuation lines joined, comments,
    .control blocks and .lib sections (the kit's models) left out."""
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        fail(f"missing {path}")
    if path in seen:
        fail(f"{path} includes itself")
    joined = []
    for raw in open(path, errors="replace").read().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    out, control = [], False
    for line in joined:
        line = re.split(r"\s[;$]\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or word.startswith(".lib"):
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            out += netlist_lines(name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name),
                                 seen + (path,))
        else:
            out.append(line)
    return out


def mos_count(path):
    """Kit MOS instances in the flattened deck at PATH: every transistor that ngspice evaluates at
    each Newton iteration, whatever its multiplier. A subcircuit's first definition counts, as in
    ngspice, and an instance of a subcircuit that is neither defined nor a kit device fails."""
    subckts, top, body = {}, [], None
    for line in netlist_lines(path):
        tok = line.split()
        word = tok[0].lower()
        if word == ".subckt":
            if len(tok) < 2:
                fail(f"{path}: .subckt without a name")
            # a later definition is read into a list that nothing keeps
            body = []
            subckts.setdefault(tok[1].lower(), body)
        elif word.startswith(".ends"):
            body = None
        elif body is not None:
            body.append(tok)
        else:
            top.append(tok)
    counted = {}

    def count(lines, stack):
        n = 0
        for tok in lines:
            kind = tok[0][0].lower()
            if kind == "m":
                n += 1
            elif kind == "x":
                plain = []
                for t in tok[1:]:
                    if "=" in t:
                        break
                    plain.append(t)
                if not plain:
                    fail(f"{path}: instance {tok[0]} names no subcircuit")
                model = plain[-1].lower()
                if model in MOS_MODELS:
                    n += 1
                elif model in subckts:
                    if model in stack:
                        fail(f"{path}: subcircuit {model} instantiates itself")
                    if model not in counted:
                        counted[model] = count(subckts[model], stack + (model,))
                    n += counted[model]
                elif model not in KIT_PASSIVES:
                    fail(f"{path}: instance {tok[0]} of {model}, which is neither defined nor a kit device")
        return n

    return count(top, ())


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then columns."""
    if not os.path.exists(path):
        fail(f"{path} was not written")
    with open(path) as f:
        names = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        fail(f"{path} is garbled: {e}")
    if data.shape[0] < 2 or data.shape[1] != len(names) or not names:
        fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def echoed(text, tag):
    """Values printed by the deck as 'TAG name value' lines."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^{tag} (\S+) ([-+0-9.eE]+)\s*$", text, re.M)}


def meas_value(text, name):
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        fail(f"measure {name} missing from the log")
    return float(m.group(1))


def fold(line, width=100):
    out, cur = [], ""
    for tok in line.split():
        if cur and len(cur) + len(tok) + 1 > width:
            out.append(cur)
            cur = "+"
        cur = f"{cur} {tok}" if cur else tok
    out.append(cur)
    return "\n".join(out)


def smooth_steps(name, nodes, start, steps, rise):
    """A bench voltage source that starts at START and moves to each (time, level) of STEPS with a
    tanh edge of 20-80 % time RISE. Unlike a PWL or PULSE source it sets no breakpoints. ngspice
    restarts from a step of about 1e-17 s at every breakpoint and needs some 16 steps to recover,
    which more than doubled the clocked decks' time points."""
    tau = rise / (2 * np.arctanh(0.6))
    terms, level = [], start
    for t, new in steps:
        if new != level:
            terms.append(f"{(new - level) / 2:.6g}*(1+tanh((time-{t:.6e})/{tau:.4e}))")
            level = new
    expr = " + ".join([f"{start:.6g}"] + terms)
    return fold(f"B{name} {nodes} V = {expr}", width=100)


def parse_demux(path):
    """Ports of the demux and its flops: (instance, d, q, cp) for every demux_dff and demux_div, with
    the clock pin and edge (rising on ck_j) that drive each cp through a demux_ckin."""
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    ports, body, inside = None, [], False
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == "demux":
            ports, inside = tok[2:], True
        elif inside and tok[0].lower().startswith(".ends"):
            break
        elif inside:
            body.append(tok)
    if not ports or not body:
        fail(f"no demux subcircuit in {path}")
    buses = {}
    for tok in body:
        if tok[-1] == "demux_ckin":
            buses[tok[2]] = (tok[1], "rising")
            buses[tok[3]] = (tok[1], "falling")
    flops = []
    for tok in body:
        if tok[-1] in ("demux_dff", "demux_div"):
            flops.append(dict(name=tok[0], model=tok[-1], d=tok[1], q=tok[2], cp=tok[3], clock=buses.get(tok[3])))
    if not flops:
        fail(f"no flops found in the demux of {path}")
    return ports, flops


def retimer_of(ports, flops, data_pin="d0"):
    """The flop that captures DATA_PIN and the phase offset (UI) and edge of its clock pin."""
    for f in flops:
        if f["d"] == data_pin:
            if f["clock"] is None:
                fail(f"the retimer {f['name']} of {data_pin} is not clocked from a demux_ckin")
            pin, edge = f["clock"]
            m = re.fullmatch(r"ck(\d)", pin)
            if not m or pin not in ports:
                fail(f"the retimer of {data_pin} is clocked from {pin}, not a phase clock pin")
            return f, int(m.group(1)), edge
    fail(f"no flop of the demux captures {data_pin}")


def code_sources(nodes, code, vdd):
    """DC levels for a 7-bit two's-complement code on NODES (bit 0 first)."""
    return "\n".join(f"V{n} {n} 0 DC {vdd if b else 0}" for n, b in zip(nodes, bits_of_code(code)))


def boost_params(code):
    b = bits_of_code(code, 3)
    return dict(b0=b[0], b1=b[1], b2=b[2])


def nrz_sources(bits, t0, vcm=0.6, tx_swing=TX_SWING, rise=TX_RISE, ui=UI):
    """The transmitter's EMF, Btxp and Btxn: bit n from t0 + n ui, resting at its mid level before
    the first bit, so that the operating point charges the couplings to the data's mean as on a link
    that has run for a while. Resting at one bit's level would leave a step that decays only with
    the microsecond couplings."""
    symbols = 2 * np.asarray(bits) - 1
    steps = [(t0 + n * ui, float(s)) for n, s in enumerate(symbols)]
    p = smooth_steps("txp", "txe_p 0", vcm, [(t, vcm + tx_swing * x) for t, x in steps], rise)
    n = smooth_steps("txn", "txe_n 0", vcm, [(t, vcm - tx_swing * x) for t, x in steps], rise)
    return p + "\n" + n


THRESHOLD_NETS = ("tp_p", "tp_n", "tm_p", "tm_n")
RAILS = ("vdd", "vss", "0")


def subckt_text(path, name):
    """The lines of subcircuit NAME in PATH, continuation lines joined, or None."""
    lines, inside = [], False
    for raw in open(path).read().splitlines():
        if inside and raw.startswith("+"):
            lines[-1] += " " + raw[1:]
            continue
        tok = raw.split()
        if not tok or raw.lstrip().startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1] == name:
            inside = True
        if inside:
            lines.append(raw)
            if tok[0].lower().startswith(".ends"):
                return lines
    return None


def device_nets(tokens):
    """A device line's nets: the tokens before the model name (X, M) or the two terminals (C, R, L)."""
    kind = tokens[0][0].lower()
    if kind in "crl":
        return tokens[1:3]
    if kind in "xm":
        plain = [t for t in tokens[1:] if "=" not in t]
        return plain[:-1]
    fail(f"static pair: device {tokens[0]} of an unknown kind")


def static_pair(lines):
    """slicer_pair_static: a slicer pair whose codes never change in a deck, from the lines of the
    pair's subcircuit (schematic or extracted). Each DAC stands as bench_thr at its code's DC
    output, with the same Thevenin resistance and MIMs, and the StrongARMs, latches, mux and every
    wire between them stay as they are. The DACs' sinks are static, so the slicers see the same
    source, and their 112 transistors would double a deck's time.

    In the schematic each DAC is a slicer_dac instance. In an extraction it is every device reached
    from the code pins and iunit without passing a threshold net or a rail, with the dividers and
    MIMs on the threshold nets."""
    if not lines or not lines[0].split()[0].lower() == ".subckt":
        fail("static pair: no slicer_pair subcircuit")
    ports = lines[0].split()[2:]
    seeds = [p for p in ports if re.fullmatch(r"c[pm]\d|iunit", p)]
    if len(seeds) != 15 or not all(n in " ".join(lines) for n in THRESHOLD_NETS):
        fail(f"static pair: slicer_pair's ports {ports} are not a pair's")
    body = [line.split() for line in lines[1:-1]]
    dac = set()
    hierarchical = [i for i, tok in enumerate(body) if tok[0][0].lower() == "x" and "slicer_dac" in tok]
    if hierarchical:
        dac = set(hierarchical)
    else:
        # through transistors only: a wire's capacitance couples nets, it does not join them
        stop = set(THRESHOLD_NETS) | set(RAILS)
        reached, frontier = set(), set(seeds)
        while frontier:
            reached |= frontier
            new = set()
            for i, tok in enumerate(body):
                nets = set(device_nets(tok))
                if i not in dac and nets & frontier and {"sg13_lv_nmos", "sg13_lv_pmos"} & set(tok):
                    dac.add(i)
                    new |= nets - stop - reached
            frontier = new
        for i, tok in enumerate(body):
            nets = set(device_nets(tok))
            if nets & reached or (nets <= stop and nets & set(THRESHOLD_NETS) and {"rppd", "cap_cmim"} & set(tok)):
                dac.add(i)
    kept = [" ".join(tok) for i, tok in enumerate(body) if i not in dac]
    devices = len([i for i in dac if {"sg13_lv_nmos", "sg13_lv_pmos", "slicer_dac"} & set(body[i])])
    if len(dac) < 2 or not kept:
        fail("static pair: the DACs were not found in slicer_pair")
    head = [p for p in ports if p not in seeds]
    return "\n".join([f".subckt slicer_pair_static {' '.join(head)} apc=0.6875 anc=0.6875 apm=0.6875 anm=0.6875"]
                     + kept +
                     ["xthp tp_p tp_n vdd vss bench_thr ap={apc} an={anc} rth=5000",
                      "xthm tm_p tm_n vdd vss bench_thr ap={apm} an={anm} rth=5000",
                      ".ends slicer_pair_static"]), devices
