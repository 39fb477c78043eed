#!/usr/bin/env python3
"""Logic bench: rx_logic in Icarus under cocotb, closed around the plant, and the reset test."""
import argparse
import contextlib
import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = [ROOT / "rtl" / name for name in
       ("rx_pkg.sv", "rx_sync.sv", "rx_reset_sync.sv", "rx_deser.sv", "rx_prbs7.sv",
        "rx_seq.sv", "rx_regs.sv", "rx_logic.sv")]
NOMINAL = ROOT / "tests" / "cases" / "plant_tt.json"
CASES = ["nominal", "late_transmitter", "no_data", "dead_channel", "trim_out_of_range",
         "line_not_quiet", "clock_stop", "no_clock_at_start", "negative_h1", "drift",
         "signal_lost", "bit_error"]


class BenchError(Exception):
    """The simulator could not be built or run."""


@contextlib.contextmanager
def output_to(path):
    """Send this process's and its children's output to a log, so that standard output carries
    only the figures."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(path, "a") as log:
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            yield
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])


def run_folder(given):
    folder = Path(given or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def reset_test(folder):
    """Unknown output bits of rx_logic around reset, from the plain testbench."""
    image = folder / "reset.vvp"
    log = folder / "reset.log"
    with open(log, "w") as handle:
        try:
            built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset"]
                                   + [str(f) for f in RTL] + [str(HERE / "tb_reset.sv")],
                                   stdout=handle, stderr=subprocess.STDOUT)
            if built.returncode:
                raise BenchError(f"the reset testbench did not build (see {log})")
            ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        except FileNotFoundError as error:
            raise BenchError(f"no simulator: {error}") from error
        handle.write(ran.stdout + ran.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", ran.stdout, re.M)
    if ran.returncode or not found:
        raise BenchError(f"the reset testbench did not finish (see {log})")
    return int(found.group(1))


def simulate(folder, cases, environment):
    """Build the cocotb top and run the named cases, returning pass or fail by case name."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"no cocotb: {error}") from error

    results = folder / "results.xml"
    with contextlib.suppress(FileNotFoundError):
        results.unlink()
    runner = get_runner("icarus")
    log = folder / "cocotb.log"
    with output_to(log):
        try:
            runner.build(sources=[str(f) for f in RTL] + [str(HERE / "tb_logic.sv")],
                         hdl_toplevel="tb_logic", build_dir=str(folder / "sim_build"),
                         timescale=("1ps", "1ps"), always=True)
        except (subprocess.CalledProcessError, SystemExit) as error:
            raise BenchError(f"the cocotb top did not build (see {log})") from error
        # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
        for folder_needed in (str(ROOT), str(HERE)):
            if folder_needed not in sys.path:
                sys.path.insert(0, folder_needed)
        try:
            runner.test(test_module="logic_cases", hdl_toplevel="tb_logic", testcase=cases,
                        build_dir=str(folder / "sim_build"), test_dir=str(folder),
                        results_xml=str(results), seed=1,
                        extra_env={"PYTHONDONTWRITEBYTECODE": "1", **environment})
        except SystemExit as error:
            raise BenchError(f"the simulation stopped with {error.code} (see {log})") from error
    if not results.exists():
        raise BenchError(f"the simulation left no results (see {log})")
    return read_results(results, cases)


def read_results(path, cases):
    """Pass or fail of each case from cocotb's xUnit file, where a case it does not list has failed."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results {path}: {error}") from error
    passed = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        passed[case.get("name")] = not failed
    return {name: passed.get(name, False) for name in cases}


def plot_trace(trace_path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(trace_path) as handle:
        trace = json.load(handle)
    rows = list(zip(*trace["rows"]))
    words, cp0, cm0, ce, level11, level01, state = rows
    figure, (codes, levels) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    codes.plot(words, ce, label="ce", lw=0.8, color="tab:green")
    codes.plot(words, cp0, label="cp0", lw=0.8, color="tab:blue")
    codes.plot(words, cm0, label="cm0", lw=0.8, color="tab:orange")
    codes.set_ylabel("code")
    codes.legend(loc="lower right", fontsize=7, ncol=3)
    levels.plot(words, level11, label="L11", lw=0.8)
    levels.plot(words, level01, label="L01", lw=0.8)
    levels.set_ylabel("level (error codes)")
    levels.set_xlabel("words (clk_word cycles from reset)")
    levels.legend(loc="upper left", fontsize=7, ncol=2)
    labelled = {2: "TRIM", 3: "WAIT_DATA", 4: "ADAPT", 6: "DONE", 7: "FAIL"}
    for index in range(1, len(state)):
        if state[index] != state[index - 1] and state[index] in labelled:
            for axis in (codes, levels):
                axis.axvline(words[index], color="0.7", lw=0.6)
            codes.text(words[index], codes.get_ylim()[1], labelled[state[index]], fontsize=6,
                       va="bottom", ha="left")
    codes.set_title("benches/logic/run.py --plot: RTL in Icarus on the plant of tests/cases/plant_tt.json",
                    fontsize=7, pad=12)
    figure.tight_layout()
    figure.savefig(png)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench(folder, plot, cases):
    records = folder / "cases"
    records.mkdir(exist_ok=True)
    for old in records.glob("*.json"):
        old.unlink()
    environment = {"PLANT_CASE": str(NOMINAL), "CASE_RECORDS": str(records)}
    if plot:
        environment["TRACE_OUT"] = str(folder / "trace.json")

    unknown = reset_test(folder)
    passed = simulate(folder, cases, environment)

    flagged = 0
    record = records / "trim_out_of_range.json"
    if record.exists():
        flagged = int(json.loads(record.read_text()).get("cal_fail_flagged", 0))

    print(f"cases = {len(cases)}")
    print(f"failures = {sum(1 for name in cases if not passed[name])}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cal_fail_flagged = {flagged}")
    for name in cases:
        print(f"case_{name} = {int(bool(passed[name]))}")
    for name in cases:
        if not passed[name]:
            why = "no result"
            path = records / f"{name}.json"
            if path.exists():
                why = "; ".join(json.loads(path.read_text()).get("missed", [])) or "failed"
            print(f"missed: {name}: {why}")
    if plot:
        plot_trace(folder / "trace.json", plot)
    print(f"logic bench: {len(cases)} cases, {cpu_seconds():.0f} s of CPU, run folder {folder}")


def train(folder, plant_json, out, live=False):
    plant_json = Path(plant_json).resolve()
    out = Path(out).resolve()
    with contextlib.suppress(FileNotFoundError):
        out.unlink()
    passed = simulate(folder, ["train"], {"PLANT_JSON": str(plant_json), "CODES_OUT": str(out),
                                          "TRAIN_LIVE": "1" if live else "0"})
    if not passed["train"] or not out.exists():
        raise BenchError(f"training did not finish (see {folder / 'cocotb.log'})")
    result = json.loads(out.read_text())
    print(f"training: {result['state']} {result['cause']} after {result['words']} words, "
          f"{cpu_seconds():.0f} s of CPU")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--train", metavar="PLANT_JSON", help="train on this plant and stop")
    parser.add_argument("--out", metavar="CODES_JSON", help="codes found by --train")
    parser.add_argument("--live", action="store_true",
                        help="with --train, the transmitter sends PRBS7 from before start, through the trim")
    parser.add_argument("--plot", metavar="PNG", help="also plot the nominal case's training trace")
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only this case (repeatable), while working on the logic")
    args = parser.parse_args()
    if args.train and not (args.out and args.dir):
        parser.error("--train needs --out and --dir")
    if args.live and not args.train:
        parser.error("--live goes with --train")

    folder = run_folder(args.dir)
    try:
        if args.train:
            train(folder, args.train, args.out, args.live)
        else:
            bench(folder, args.plot and Path(args.plot).resolve(), args.case or CASES)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
