"""The thresholds deck holds phase 2 as the lane does (design review T1): on phase 2's clock and the
slicer bus, the deck's devices must be those of circuits/lane_core.sp. Both files are parsed; the
context compared is the slicer pair and every other StrongARM on that clock and the bus, each with
the SR latch on its outputs, the devices on its threshold pair (divider values and MIMs) and the
phases of the StrongARMs that share that threshold pair."""
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
LANE_CORE = os.path.join(ROOT, "circuits", "lane_core.sp")
DECK = os.path.join(ROOT, "benches", "decks", "thresholds.sp")
CASES = os.path.join(os.path.dirname(__file__), "cases")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
GROUND = ("0", "vss", "gnd")


def fit_params():
    """The rppd fit's parameters, which the lane and the deck both size their dividers from."""
    text = open(os.path.join(ROOT, "circuits", "rppd_fit.inc")).read()
    found = dict(re.findall(r"^\.param (rppd_ohm_\w+) = ([0-9.]+)$", text, re.M))
    if set(found) != {"rppd_ohm_um", "rppd_ohm_heads"}:
        raise ValueError(f"rppd_fit.inc gives {sorted(found)}")
    return found


def value(text):
    """A SPICE value: a number with an optional scale suffix, or {an expression of numbers and the
    rppd fit's parameters}. An expression that names another parameter stays as its text; anything
    else is garbled."""
    if text.startswith("{") and text.endswith("}"):
        expr = text[1:-1]
        for name, number in fit_params().items():
            expr = re.sub(rf"\b{name}\b", number, expr)
        if re.search(r"[A-Za-z_]", re.sub(r"\d[eE][-+]?\d", "0", expr)):
            return text
        if not re.fullmatch(r"[-+*/().\d\seE]+", expr):
            raise ValueError(f"garbled expression {text}")
        return float(eval(expr, {"__builtins__": {}}, {}))
    m = NUMBER.fullmatch(text)
    if not m:
        raise ValueError(f"garbled value {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def statements(path):
    """The file's statements, continuation lines joined and comments, .control blocks and blank lines
    dropped. A missing file raises."""
    with open(path) as f:
        raw = f.read().splitlines()
    out, control = [], False
    for line in raw[1:] if raw and not raw[0].lstrip().startswith((".", "*")) else raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".control"):
            control = True
        if control:
            control = not stripped.lower().startswith(".endc")
            continue
        if stripped.startswith("+"):
            if not out:
                raise ValueError(f"{path}: a continuation line with nothing to continue")
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def tokens_of(line):
    """A statement's tokens, split on blanks outside braces."""
    tokens, depth, current = [], 0, ""
    for ch in line:
        depth += {"{": 1, "}": -1}.get(ch, 0)
        if depth < 0:
            raise ValueError(f"unbalanced braces: {line}")
        if ch.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += ch
    if depth:
        raise ValueError(f"unbalanced braces: {line}")
    return tokens + ([current] if current else [])


class Device:
    def __init__(self, line):
        tokens = tokens_of(line)
        self.name = tokens[0]
        kind = self.name[0].lower()
        if kind == "x":
            plain = [t for t in tokens[1:] if "=" not in t]
            if len(plain) < 2:
                raise ValueError(f"instance without nets or a subcircuit: {line}")
            self.nets, self.model = plain[:-1], plain[-1].lower()
            self.params = {}
            for t in tokens[1:]:
                if "=" in t:
                    key, _, val = t.partition("=")
                    if not key or not val:
                        raise ValueError(f"garbled parameter {t!r} in {line}")
                    self.params[key.lower()] = value(val)
        elif kind in "rcl":
            if len(tokens) < 4:
                raise ValueError(f"two-terminal device without a value: {line}")
            self.nets, self.model, self.params = tokens[1:3], kind, {"value": value(tokens[3])}
        elif kind in "eg":
            if len(tokens) < 6:
                raise ValueError(f"controlled source without its nets: {line}")
            self.nets, self.model, self.params = tokens[1:5], kind, {"gain": value(tokens[5])}
        elif kind in "vib":
            if len(tokens) < 3:
                raise ValueError(f"source without its nets: {line}")
            self.nets, self.model, self.params = tokens[1:3], kind, {}
        else:
            raise ValueError(f"device of an unknown kind: {line}")


def devices(path, subckt=None):
    """The devices of the top level of PATH, or of subcircuit SUBCKT in it."""
    out, inside, found = [], subckt is None, False
    depth = 0
    for line in statements(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
            if subckt is not None and line.split()[1] == subckt:
                inside, found = True, True
            continue
        if word.startswith(".ends"):
            depth -= 1
            if subckt is not None and inside:
                break
            continue
        if word.startswith("."):
            continue
        if inside and (subckt is not None or depth == 0):
            out.append(Device(line))
    if subckt is not None and not found:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    if not out:
        raise ValueError(f"{path}: no devices")
    return out


def phase_context(devs, phase=2):
    """What hangs on phase PHASE's clock (a clk_buf's output whose input is ckPHASE) and on the
    slicer bus sbus_p / sbus_n (or a net offset from it by a controlled source in series): the
    number of slicer pairs and, for every other StrongARM there, its SR latch, the devices on its
    threshold pair and the phases of the StrongARMs sharing that pair."""
    clocks = {}
    for d in devs:
        if d.model == "clk_buf":
            m = re.fullmatch(r"ck(\d)", d.nets[0])
            if not m or len(d.nets) != 4:
                raise ValueError(f"clk_buf {d.name} not fed from a phase clock ckN")
            clocks[d.nets[1]] = int(m.group(1))
    clock = [net for net, k in clocks.items() if k == phase]
    if len(clock) != 1:
        raise ValueError(f"{len(clock)} clk_buf outputs for phase {phase}")
    clock = clock[0]
    # a voltage offset in series (E source from the bus) keeps the bus's net
    alias = {d.nets[0]: d.nets[1] for d in devs if d.model == "e" and d.nets[1] in ("sbus_p", "sbus_n")}

    def bus(net):
        return alias.get(net, net)

    def on_bus(d):
        return [bus(n) for n in d.nets[:2]] == ["sbus_p", "sbus_n"] and d.nets[2] == clock

    strongarms = [d for d in devs if d.model == "strongarm"]
    for d in strongarms:
        if len(d.nets) != 9:
            raise ValueError(f"StrongARM {d.name} with {len(d.nets)} nets, not 9")
    pairs = [d for d in devs if d.model.startswith("slicer_pair") and on_bus(d)]
    context = []
    for sa in (d for d in strongarms if on_bus(d)):
        out_p, out_n, thr_p, thr_n, vdd, vss = sa.nets[3:9]
        latches = [d for d in devs if d.model == "sr_latch" and d.nets[:2] == [out_p, out_n]]
        role = {thr_p: "thr_p", thr_n: "thr_n", vdd: "vdd", vss: "vss"}
        role.update({g: "vss" for g in GROUND})
        threshold = []
        for d in devs:
            if d.model == "strongarm" or not {thr_p, thr_n} & set(d.nets):
                continue
            roles = [role.get(n, "other") for n in d.nets]
            if d.model in ("rppd", "cap_cmim", "r", "c"):
                roles[:2] = sorted(roles[:2])
            threshold.append((d.model, tuple(roles), tuple(sorted((k, round(v, 15) if isinstance(v, float) else v)
                                                                   for k, v in d.params.items()))))
        sharing = sorted(clocks.get(d.nets[2], -1) for d in strongarms
                         if d is not sa and d.nets[5:7] == [thr_p, thr_n])
        context.append((len(latches), tuple(sorted(threshold)), tuple(sharing)))
    if not context:
        raise ValueError(f"no StrongARM on phase {phase}'s clock and the bus besides the slicer pair")
    return len(pairs), sorted(context)


def lane_context():
    return phase_context(devices(LANE_CORE, "lane_core"))


def test_deck_holds_phase_2_as_the_lane_does():
    lane = lane_context()
    deck = phase_context(devices(DECK))
    assert deck == lane
    pairs, (dummy,) = lane
    latches, threshold, sharing = dummy
    assert pairs == 1 and latches == 1 and sharing == (1, 3)
    assert sum(1 for d in threshold if d[0] == "rppd") == 4 and sum(1 for d in threshold if d[0] == "cap_cmim") == 3


def test_the_live_error_slicer_on_phase_2_differs():
    """The deck before T1's fix: a live error StrongARM at the L01 code on phase 2."""
    deck = phase_context(devices(os.path.join(CASES, "thresholds_live_error.sp")))
    assert deck != lane_context()


def test_a_changed_divider_or_mim_or_latch_differs(tmp_path):
    text = open(DECK).read()
    for old, new in (("l={(10000/0.3125-rppd_ohm_heads)/rppd_ohm_um*1e-6}",
                      "l={(10000/0.3-rppd_ohm_heads)/rppd_ohm_um*1e-6}"),
                     ("xdcd dthr_p dthr_n cap_cmim w=15u l=15u", "xdcd dthr_p dthr_n cap_cmim w=15u l=10u"),
                     ("Xdsl2 do2_p do2_n dq2 dq2_n vdd 0 sr_latch", "* no latch"),
                     ("Xs32 in3_p in3_n ckb3 o32_p o32_n dthr_p dthr_n", "Xs32 in3_p in3_n ckb3 o32_p o32_n t31_p t31_n")):
        assert old in text
        path = tmp_path / "deck.sp"
        path.write_text(text.replace(old, new))
        assert phase_context(devices(str(path))) != lane_context(), new


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(OSError):
        devices(str(tmp_path / "none.sp"))
    with pytest.raises(ValueError):
        devices(os.path.join(CASES, "thresholds_garbled.sp"))
    with pytest.raises(ValueError):
        devices(LANE_CORE, "no_such_block")
    empty = tmp_path / "empty.sp"
    empty.write_text("* a title\n* nothing else\n")
    with pytest.raises(ValueError):
        devices(str(empty))
    text = open(DECK).read()
    path = tmp_path / "no_clock.sp"
    path.write_text(text.replace("Xcb2 ck2 ckb2 vdd 0 clk_buf", ""))
    with pytest.raises(ValueError):
        phase_context(devices(str(path)))
    path.write_text(text.replace("Xdsa2 in2_p in2_n ckb2", "Xdsa2 in2_p in2_n ckb1"))
    with pytest.raises(ValueError):
        phase_context(devices(str(path)))
