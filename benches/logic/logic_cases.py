"""The logic bench's cases: rx_logic under cocotb, closed around the bit-level plant."""
import json
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from model import plant  # noqa: E402

CLK300_PS = 3334            # 299.9 MHz
PCLK_PS = 13714             # 72.9 MHz, unrelated to clk300 and to clk_word
POLL_PCLKS = 256            # pclk cycles between status reads
WAIT_TIMEOUT_WORDS = 4096
ALIVE_PCLKS = 1024          # the register's reset value

STATES = ["RESET", "WAIT_IDLE", "TRIM", "WAIT_DATA", "ADAPT", "CHECK", "DONE", "FAIL"]
CAUSES = ["", "trim out of range", "line not quiet", "no data", "no signal",
          "pattern starvation", "code saturated", "time-out", "no clock"]

CTRL, WAIT = 0x00, 0x2C
STATUS, TRIM_CP, TRIM_CM, CODES_CP, CODES_CM, CODES_E = 0x40, 0x44, 0x48, 0x4C, 0x50, 0x54
H1, LEVELS, PRBS_ERRORS = 0x58, 0x5C, 0x60


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def unpack_codes(value):
    return [signed(value >> (8 * k), 7) for k in range(4)]


class Apb:
    """APB3 master on pclk, with a setup and an access cycle a transfer."""

    def __init__(self, dut):
        self.dut = dut

    async def _transfer(self, address, data, write):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value = dut.prdata.value.to_unsigned()
        error = int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def write(self, address, data):
        _, error = await self._transfer(address, data, True)
        return error

    async def read(self, address):
        value, error = await self._transfer(address, 0, False)
        if error:
            raise AssertionError(f"APB read of 0x{address:02x} answered with pslverr")
        return value


class Lane:
    """The plant behind the bench's word buffer: one word for every feed_tick, made with the codes
    that rx_logic drives at that moment."""

    def __init__(self, dut, lane_plant, trace=None):
        self.dut = dut
        self.plant = lane_plant
        self.words = 0
        self.trace = trace
        self.hooks = []         # (word, function) run once when the count is reached

    def codes(self):
        dut = self.dut
        return plant.Codes(
            cp=[dut.cp0.value.to_signed(), dut.cp1.value.to_signed(),
                dut.cp2.value.to_signed(), dut.cp3.value.to_signed()],
            cm=[dut.cm0.value.to_signed(), dut.cm1.value.to_signed(),
                dut.cm2.value.to_signed(), dut.cm3.value.to_signed()],
            ce=dut.ce.value.to_signed(),
            cal_short=bool(dut.cal_short.value),
            frc_en=bool(dut.frc_en.value),
            frc_sel=bool(dut.frc_sel.value))

    def at(self, words_from_now, function):
        self.hooks.append((self.words + words_from_now, function))

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.feed_tick)
            codes = self.codes()
            q, e = self.plant.word(codes)
            dut.feed_q.value = q
            dut.feed_e.value = e
            self.words += 1
            for hook in [h for h in self.hooks if h[0] <= self.words]:
                self.hooks.remove(hook)
                hook[1]()
            if self.trace is not None:
                sequencer = dut.u_logic.u_seq
                self.trace.append([self.words, codes.cp[0], codes.cm[0], codes.ce,
                                   sequencer.level11.value.to_signed() / 256,
                                   sequencer.level01.value.to_signed() / 256,
                                   int(sequencer.state.value)])


class Bench:
    def __init__(self, dut, raw, trace=None):
        self.dut = dut
        self.raw = raw
        self.plant = plant.Plant(raw)
        self.lane = Lane(dut, self.plant, trace)
        self.apb = Apb(dut)
        self.clk300 = None
        self.step = self.plant.dac_dfe[65] - self.plant.dac_dfe[64]
        self.error_step = self.plant.dac_err[65] - self.plant.dac_err[64]

    def start_clk300(self):
        self.clk300 = Clock(self.dut.clk300, CLK300_PS, unit="ps")
        self.clk300.start()

    def stop_clk300(self):
        self.clk300.stop()

    async def reset(self, clk300=True):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.feed_q.value = 0
        dut.feed_e.value = 0
        dut.presetn.value = 1
        await Timer(1, unit="ns")
        dut.presetn.value = 0
        Clock(dut.pclk, PCLK_PS, unit="ps").start()
        if clk300:
            self.start_clk300()
        await ClockCycles(dut.pclk, 8)
        dut.presetn.value = 1
        await ClockCycles(dut.pclk, 8)
        cocotb.start_soon(self.lane.run())

    async def status(self):
        value = await self.apb.read(STATUS)
        return {"state": STATES[value & 0xF] if value & 0xF < len(STATES) else f"?{value & 0xF}",
                "cause": CAUSES[(value >> 4) & 0xF] if (value >> 4) & 0xF < len(CAUSES) else "?",
                "slicer": (value >> 8) & 0xF,
                "trim_done": bool(value >> 12 & 1),
                "prbs_lock": bool(value >> 13 & 1)}

    async def wait_until(self, condition, polls):
        """Poll the status registers until condition(status) holds; a bounded count of polls."""
        for _ in range(polls):
            status = await self.status()
            if condition(status):
                return status
            await ClockCycles(self.dut.pclk, POLL_PCLKS)
        raise AssertionError(f"gave up after {polls} polls, status {status}")

    async def words(self, count):
        target = self.lane.words + count
        while self.lane.words < target:
            await RisingEdge(self.dut.feed_tick)

    async def codes(self):
        cp = unpack_codes(await self.apb.read(CODES_CP))
        cm = unpack_codes(await self.apb.read(CODES_CM))
        e = await self.apb.read(CODES_E)
        trim = unpack_codes(await self.apb.read(TRIM_CP)) + unpack_codes(await self.apb.read(TRIM_CM))
        trim.append(signed(e >> 8, 7))
        levels = await self.apb.read(LEVELS)
        return {"cp": cp, "cm": cm, "ce": signed(e, 7), "trim": trim, "h1_code": signed(e >> 16, 8),
                "h1_estimate": signed(await self.apb.read(H1), 32) / 256,
                "level11": signed(levels, 16) / 256, "level01": signed(levels >> 16, 16) / 256}

    async def start(self):
        """Start with line_idle set, as the SoC does before the trim."""
        await self.apb.write(WAIT, WAIT_TIMEOUT_WORDS)
        error = await self.apb.write(CTRL, 0b011)
        assert not error, "start refused"

    async def calibrate(self, transmitter_delay=0, clear_idle=True, transmitter=True):
        """The nominal start-up: start with the line idle, and after trim the SoC clears line_idle
        and its transmitter starts transmitter_delay words later."""
        await self.start()
        status = await self.wait_until(lambda s: s["trim_done"] or s["state"] == "FAIL", 400)
        if status["state"] == "FAIL":
            return status
        if clear_idle:
            await self.apb.write(CTRL, 0)
            if transmitter:
                self.lane.at(transmitter_delay, lambda: self.plant.set_transmitter(True))
        return await self.wait_until(lambda s: s["state"] in ("DONE", "FAIL"), 400)

    def h1_steps(self):
        return self.plant.cursors[self.plant.main + 1] / self.step


def case_parameters():
    """The nominal case as plain JSON, for a case to change one thing in. A garbled file fails."""
    path = os.environ.get("PLANT_CASE")
    if not path:
        raise AssertionError("PLANT_CASE is not set")
    plant.read_params(path)
    with open(path) as handle:
        return json.load(handle)


def record(name, passed, **detail):
    folder = os.environ.get("CASE_RECORDS")
    if folder:
        with open(os.path.join(folder, f"{name}.json"), "w") as handle:
            json.dump({"case": name, "passed": bool(passed), **detail}, handle, indent=1)


def expect(name, checks, **detail):
    """Record the case, then fail it with every check that missed."""
    missed = [text for ok, text in checks if not ok]
    record(name, not missed, missed=missed, **detail)
    assert not missed, "; ".join(missed)


def check_trim(trim, offsets, step, error_step):
    """Each slicer's trim code within one code of -offset / step."""
    misses = []
    for index, (code, offset) in enumerate(zip(trim, offsets)):
        expected = -offset / (error_step if index == 8 else step)
        if abs(code - expected) > 1:
            misses.append(f"slicer {index} trim {code}, expected {expected:.2f}")
    if len(trim) != 9 or len(offsets) != 9:
        misses.append(f"{len(trim)} trim codes for {len(offsets)} offsets")
    return not misses, "; ".join(misses) or "trim"


def check_codes_follow_h1(codes):
    h1 = codes["h1_code"]
    ok = all(codes["cp"][k] == codes["trim"][k] + h1 and codes["cm"][k] == codes["trim"][4 + k] - h1
             for k in range(4))
    return ok, f"codes cp {codes['cp']} cm {codes['cm']} are not trim +- h1 ({h1})"


def check_h1(h1_code, h1_steps):
    """The applied h1 within one DFE step of the plant's."""
    return abs(h1_code - h1_steps) <= 1, f"h1 {h1_code} steps, plant {h1_steps:.2f}"


async def prbs_clean(bench, words):
    status = await bench.wait_until(lambda s: s["prbs_lock"], 40)
    await bench.words(words)
    errors = await bench.apb.read(PRBS_ERRORS)
    status = await bench.status()
    return status["prbs_lock"] and errors == 0, f"PRBS lock {status['prbs_lock']}, {errors} errors"


# cases

@cocotb.test()
async def nominal(dut):
    trace = [] if os.environ.get("TRACE_OUT") else None
    bench = Bench(dut, case_parameters(), trace)
    await bench.reset()
    status = await bench.calibrate()
    codes = await bench.codes()
    prbs = await prbs_clean(bench, 512) if status["state"] == "DONE" else (False, "no PRBS check")
    if trace is not None:
        with open(os.environ["TRACE_OUT"], "w") as handle:
            json.dump({"step_mv": bench.step, "error_step_mv": bench.error_step, "h1_steps": bench.h1_steps(),
                       "columns": ["word", "cp0", "cm0", "ce", "level11", "level01", "state"],
                       "rows": trace}, handle)
    expect("nominal", [(status["state"] == "DONE", f"ended in {status}"),
                       check_trim(codes["trim"], bench.plant.offsets, bench.step, bench.error_step),
                       check_h1(codes["h1_code"], bench.h1_steps()),
                       check_codes_follow_h1(codes), prbs], codes=codes)


@cocotb.test()
async def late_transmitter(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    status = await bench.calibrate(transmitter_delay=200)
    codes = await bench.codes()
    expect("late_transmitter", [(status["state"] == "DONE", f"ended in {status}"),
                                check_h1(codes["h1_code"], bench.h1_steps())], codes=codes)


@cocotb.test()
async def no_data(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    status = await bench.calibrate(clear_idle=False)
    expect("no_data", [(status["state"] == "FAIL" and status["cause"] == "no data",
                        f"ended in {status}")])


@cocotb.test()
async def dead_channel(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    status = await bench.calibrate(transmitter=False)
    expect("dead_channel", [(status["state"] == "FAIL" and status["cause"] == "no signal",
                             f"ended in {status}")])


@cocotb.test()
async def trim_out_of_range(dut):
    raw = case_parameters()
    slicer = 6
    raw["offsets_mv"][slicer] = -1.1 * 64 * (raw["dac_dfe_mv"][65] - raw["dac_dfe_mv"][64])
    bench = Bench(dut, raw)
    await bench.reset()
    status = await bench.calibrate()
    flagged = status["state"] == "FAIL" and status["cause"] == "trim out of range" and \
        status["slicer"] == slicer
    expect("trim_out_of_range", [(flagged, f"ended in {status}, slicer {slicer} expected")],
           cal_fail_flagged=int(flagged))


@cocotb.test()
async def line_not_quiet(dut):
    raw = case_parameters()
    raw["cal_short_gain"] = 1.0
    bench = Bench(dut, raw)
    await bench.reset()
    bench.plant.set_transmitter(True)
    status = await bench.calibrate()
    expect("line_not_quiet", [(status["state"] == "FAIL" and status["cause"] == "line not quiet",
                               f"ended in {status}")])


@cocotb.test()
async def clock_stop(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    await bench.start()
    await bench.wait_until(lambda s: s["trim_done"], 400)
    await bench.apb.write(CTRL, 0)
    bench.plant.set_transmitter(True)
    await bench.wait_until(lambda s: s["state"] == "ADAPT", 100)
    await bench.words(100)
    bench.stop_clk300()
    await ClockCycles(dut.pclk, 2 * ALIVE_PCLKS)
    stopped = await bench.status()
    bench.start_clk300()
    await bench.words(600)
    restarted = await bench.status()
    sequencer = STATES[int(dut.u_logic.u_seq.state.value)]
    expect("clock_stop", [
        (stopped["state"] == "FAIL" and stopped["cause"] == "no clock", f"clock stopped: {stopped}"),
        (restarted["state"] == "FAIL" and restarted["cause"] == "no clock", f"restarted: {restarted}"),
        (sequencer == "FAIL", f"the sequencer went on to {sequencer}")])


@cocotb.test()
async def no_clock_at_start(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset(clk300=False)
    await bench.start()
    await ClockCycles(dut.pclk, 2 * ALIVE_PCLKS)
    stopped = await bench.status()
    bench.start_clk300()
    await bench.words(200)
    later = await bench.status()
    expect("no_clock_at_start", [
        (stopped["state"] == "FAIL" and stopped["cause"] == "no clock", f"no clock: {stopped}"),
        (later["state"] == "FAIL" and later["cause"] == "no clock", f"clock started: {later}")])


@cocotb.test()
async def negative_h1(dut):
    raw = case_parameters()
    raw["cursors_mv"][raw["main_index"] + 1] = -55.0
    bench = Bench(dut, raw)
    await bench.reset()
    status = await bench.calibrate()
    codes = await bench.codes()
    expect("negative_h1", [(status["state"] == "DONE", f"ended in {status}"),
                           check_h1(codes["h1_code"], bench.h1_steps()), check_codes_follow_h1(codes),
                           (all(codes["cp"][k] < codes["cm"][k] for k in range(4)),
                            f"cp {codes['cp']} not below cm {codes['cm']}")], codes=codes)


@cocotb.test()
async def drift(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    status = await bench.calibrate()
    before = await bench.codes()
    bench.plant.cursors[bench.plant.main + 1] += 12.0
    await bench.words(2000)
    after = await bench.codes()
    status_after = await bench.status()
    expect("drift", [(status["state"] == "DONE" and status_after["state"] == "DONE",
                      f"ended in {status}, then {status_after}"),
                     check_h1(after["h1_code"], bench.h1_steps()), check_codes_follow_h1(after),
                     (after["h1_code"] - before["h1_code"] >= 3,
                      f"h1 moved from {before['h1_code']} to {after['h1_code']} only")],
           before=before, after=after)


@cocotb.test()
async def signal_lost(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    status = await bench.calibrate()
    bench.plant.set_transmitter(False)
    final = await bench.wait_until(lambda s: s["state"] != "DONE", 100)
    expect("signal_lost", [(status["state"] == "DONE", f"calibration ended in {status}"),
                           (final["state"] == "FAIL" and final["cause"] == "no signal",
                            f"after the transmitter stopped: {final}")])


@cocotb.test()
async def bit_error(dut):
    bench = Bench(dut, case_parameters())
    await bench.reset()
    status = await bench.calibrate()
    clean = await prbs_clean(bench, 256)
    bench.plant.inject_error()
    await bench.words(256)
    errors = await bench.apb.read(PRBS_ERRORS)
    expect("bit_error", [(status["state"] == "DONE", f"ended in {status}"), clean,
                         (errors == 1, f"one bit error counted {errors} times")])


@cocotb.test()
async def train(dut):
    """Training on a given plant.json, for the model and lane benches: codes or the failure, into
    CODES_OUT. With TRAIN_LIVE=1 the transmitter sends from before start, through TRIM."""
    path = os.environ.get("PLANT_JSON")
    out = os.environ.get("CODES_OUT")
    if not path or not out:
        raise AssertionError("PLANT_JSON and CODES_OUT must be set")
    plant.read_params(path)
    with open(path) as handle:
        bench = Bench(dut, json.load(handle))
    await bench.reset()
    if os.environ.get("TRAIN_LIVE") == "1":
        bench.plant.set_transmitter(True)
    status = await bench.calibrate()
    codes = await bench.codes()
    result = {"state": status["state"], "cause": status["cause"],
              "slicer": status["slicer"] if status["state"] == "FAIL" and status["slicer"] != 15 else -1,
              "words": bench.lane.words, "cp": codes["cp"], "cm": codes["cm"], "ce": codes["ce"],
              "trim": codes["trim"], "h1_code": codes["h1_code"],
              "level11": codes["level11"], "level01": codes["level01"]}
    with open(out, "w") as handle:
        json.dump(result, handle, indent=1)
