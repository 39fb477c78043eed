#!/usr/bin/env python3
"""Combine the parallel fingers of an extracted netlist into one instance each, with m."""
import argparse
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines; drop blank lines."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def number(value):
    """A SPICE number with an optional scale suffix (1.38u, 0.19p, 2.8e-15)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", value.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {value!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def split_device(line):
    """X name, nodes, model and parameters of one subcircuit-call line."""
    words = line.split()
    params, rest = {}, []
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            if not k or not v:
                raise NetlistError(f"garbled parameter {w!r} in: {line}")
            params[k.lower()] = v
        elif params:
            raise NetlistError(f"a node after the parameters in: {line}")
        else:
            rest.append(w)
    if len(rest) < 2:
        raise NetlistError(f"no nodes or model in: {line}")
    return words[0], rest[:-1], rest[-1], params


def combine(text):
    """Return (netlist text, number of fingers in, number of MOS instances out).

    Magic writes every finger of a multi-finger transistor as its own device, about a thousand in
    the slicer pair and four times that in the lane, and ngspice's time goes with the device count.
    Fingers with the same model, w, l, gate, bulk and pair of source/drain nets become one instance
    with m. We keep the first finger's orientation, swap the junction figures of fingers drawn the
    other way round and write each figure's mean, which m multiplies back. Capacitors and every
    other element pass unchanged.
    """
    lines = logical_lines(text)
    out, groups, order = [], {}, []
    fingers = devices = 0
    in_subckt = False
    for line in lines:
        low = line.lower()
        if low.startswith("*"):
            out.append(line)
            continue
        if low.startswith(".subckt"):
            if in_subckt:
                raise NetlistError("nested .subckt")
            in_subckt = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not in_subckt:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(groups[key].line())
            devices += len(order)
            groups, order = {}, []
            in_subckt = False
            out.append(line)
            continue
        if not in_subckt:
            raise NetlistError(f"an element outside a subcircuit: {line}")
        if low[0] in "cr":
            if len(line.split()) < 4:
                raise NetlistError(f"garbled element: {line}")
            out.append(line)
            continue
        if low[0] != "x":
            raise NetlistError(f"an element this script does not know: {line}")
        name, nodes, model, params = split_device(line)
        if model.lower() not in MOS:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"a transistor without four nodes: {line}")
        if "m" in params and number(params["m"]) != 1:
            raise NetlistError(f"a finger that already has m: {line}")
        for k in ("w", "l") + JUNCTION:
            if k not in params:
                raise NetlistError(f"a transistor without {k}: {line}")
        fingers += 1
        d, g, s, b = nodes
        key = (model.lower(), g, b, frozenset((d, s)), number(params["w"]), number(params["l"]))
        if key not in groups:
            groups[key] = Group(name, nodes, model, params)
            order.append(key)
        else:
            groups[key].add(nodes, params)
    if in_subckt:
        raise NetlistError("the last .subckt has no .ends")
    if fingers == 0:
        raise NetlistError("no transistor in the netlist")
    return "\n".join(out) + "\n", fingers, devices


class Group:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model = name, nodes, model
        self.params = dict(params)
        self.sums = {k: number(params[k]) for k in JUNCTION}
        self.n = 1

    def add(self, nodes, params):
        if nodes[0] == self.nodes[0]:
            values = {k: number(params[k]) for k in JUNCTION}
        else:
            # drawn the other way round
            values = {"ad": number(params["as"]), "as": number(params["ad"]),
                      "pd": number(params["ps"]), "ps": number(params["pd"])}
        for k in JUNCTION:
            self.sums[k] += values[k]
        self.n += 1

    def line(self):
        p = dict(self.params)
        for k in JUNCTION:
            p[k] = "%.6g" % (self.sums[k] / self.n)
        p["m"] = str(self.n)
        text = " ".join(f"{k}={v}" for k, v in p.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {text}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("out")
    a = ap.parse_args()
    try:
        with open(a.netlist) as f:
            text, fingers, devices = combine(f.read())
    except (OSError, NetlistError) as e:
        sys.exit(f"combine: {e}")
    with open(a.out, "w") as f:
        f.write(f"* {a.out}: written by layout/combine.py from {a.netlist}, parallel fingers combined\n")
        f.write(text)
    print(f"combine: {fingers} fingers into {devices} transistors, {a.out}")


if __name__ == "__main__":
    main()
