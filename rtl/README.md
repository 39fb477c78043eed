# anirx logic

The logic takes the lane's eight demux bits at 300 MHz to 32-bit words at 75 MHz, checks PRBS7 on
them and trains the lane: it trims the nine slicers' offsets, finds h1 for the loop-unrolled DFE,
drives the static DAC codes, and keeps tracking h1 after calibration. It is synthesisable
SystemVerilog, one module a file:

| file | module | job |
|---|---|---|
| `rx_pkg.sv` | package | state and cause codes, the parameter and status bundles |
| `rx_deser.sv` | `rx_deser` | 8:32 on `clk300`, word bit 0 the first bit received, `err[7:0]` from `qe`; makes `clk_word` |
| `rx_prbs7.sv` | `rx_prbs7` | PRBS7 (x^7 + x^6 + 1) checker with its own generator, lock and saturating error count |
| `rx_seq.sv` | `rx_seq` | the calibration sequencer, in `clk_word` |
| `rx_regs.sv` | `rx_regs` | APB3 registers in `pclk`, the crossings to `clk_word`, watchdog and clock-alive detector |
| `rx_sync.sv`, `rx_reset_sync.sv` | | two-flop synchroniser, reset synchroniser |
| `rx_logic.sv` | `rx_logic` | the top |

Icarus needs the package first, as `benches/logic/run.py` gives it:

```
iverilog -g2012 -s rx_logic rtl/rx_pkg.sv rtl/rx_sync.sv rtl/rx_reset_sync.sv rtl/rx_deser.sv \
    rtl/rx_prbs7.sv rtl/rx_seq.sv rtl/rx_regs.sv rtl/rx_logic.sv
```

Yosys reads the folder as it is:

```
yosys -p "read_slang rtl/*.sv --top rx_logic; synth -top rx_logic"
```

## Clocks and resets

There are three clocks. `clk300` comes from the lane's demux, which launches `q` and `qe` on its
falling edge, and we capture on the rising edge. `clk_word` is `clk300 / 4`, made by a two-bit divider
in `rx_deser` and leaving it through one AND gate with a run enable, so the flow can put its generated
clock on that gate. `pclk` is the SoC's free-running APB clock and is unrelated to the other two.

`presetn` asserts asynchronously everywhere and is released by a reset synchroniser in each domain.
The word domain is also held in reset by the soft reset bit. Every output is defined while `presetn`
is low, before any clock has run: codes 0, `cal_short` 0, `frc_en` 0, boost 0.

Start and the calibration parameters cross from `pclk` to `clk_word` by a toggle req/ack handshake,
and the parameter registers refuse writes until it is acknowledged. Status, codes, levels and the
PRBS count come back as repeated snapshots: the word side copies them into a holding register on
each request, and `pclk` copies that into its own registers once the ack has returned. `line_idle`
and the two abort flags are single bits and cross through `rx_sync`. The flow must declare the clocks
asynchronous and bound the delay into each `rx_sync` and into the snapshot and parameter buses.

## Calibration

The SoC writes the parameters, sets `line_idle` and writes start. Its transmitter may be sending or
in electrical idle, because `cal_short` opens the first CTLE stage's gates from the line for the trim.
The SoC clears `line_idle` once its transmitter sends. The sequencer then runs through these states
(the code is `STATUS[3:0]`):

| code | state | what happens | next |
|---|---|---|---|
| 0 | RESET | nothing; codes 0 | WAIT_IDLE on start |
| 1 | WAIT_IDLE | waits for `line_idle` | TRIM; FAIL `time-out` after `WAIT` words |
| 2 | TRIM | `cal_short` and `frc_en` asserted, h1 = 0; trims the four +h1 slicers (mux forced to them) with the error slicer alongside, then the four -h1 slicers | WAIT_DATA, or FAIL |
| 3 | WAIT_DATA | `cal_short` released, trim done set; waits for the SoC to clear `line_idle`, then for `SETTLE` words | ADAPT; FAIL `no data` after `WAIT` words |
| 4 | ADAPT | squelch count, then LMS on L11 and on L01 | CHECK, or FAIL |
| 5 | CHECK | level checks, then the codes of the rounded h1 | DONE, or FAIL |
| 6 | DONE | slow tracking of both levels and of h1, loss-of-signal watch | FAIL |
| 7 | FAIL | codes held; the cause and, where it applies, the slicer index in STATUS | WAIT_IDLE on start |

Start is accepted in any state and begins again from WAIT_IDLE.

**Trim.** Each slicer's code is found by the search shared with the trim bench: from code 0, six
binary steps of 32 down to 1, each moving the code up when the slicer gave more than half ones over
N words (8N decisions), and one more step up if the final code still gives more than half. The five
slicers of a group are searched at once. A result of -63 or 64, or beyond the trim limit, is FAIL
`trim out of range` with the slicer's index (0 to 3 the +h1 slicers of phases 0 to 3, 4 to 7 the
-h1 slicers, 8 the error slicer). The S-curve is then checked k codes either side. At the code plus
k at most `low` of the decisions may be ones, and at the code minus k at least `high`, else the
result is FAIL `line not quiet` with the index. A short that lets the line through makes the curve
as wide as the live eye, far wider than the noise does.

**Waiting for data.** After TRIM the sequencer does not go straight to ADAPT. With h1 = 0 and an
idle line the trimmed slicers turn noise into random bits, both levels would settle near 0 and the
checks would report `no signal` on a healthy link. WAIT_DATA releases `cal_short`, shows trim done,
and leaves only after the SoC has cleared `line_idle` and `SETTLE` more words have passed, for the
coupling capacitors and the CTLE to settle. Its own time-out (`WAIT`, counted in words from its
entry) ends in FAIL `no data`. The transmitter must be running by the end of the settling count,
because ADAPT begins with a squelch count: the error slicer is set to Lmin above its trim, and fewer
than one decision in eight above it over N words is FAIL `no signal`.

**Adapting h1.** The error slicer samples phase 0. Sign-sign LMS moves its level estimate up when
the slicer says the bus was above its threshold and down otherwise, but only on samples of the
pattern being adapted: first L11 (a one after a one), then L01 (a one after a zero). Both patterns
also need zeros two bits and four bits back. The first keeps a large h2 (-31 mV at tt) from
splitting each level into two clusters, between which the LMS has no gradient. The second is the
error slicer's own previous sample, whose decision a late error decision repeats. After a zero it is
always 0, so the slicer's sensitivity shifts both levels alike and h1 keeps none of it. Each level
has a coarse and a fine gear. The estimates are fractional (8 fraction bits), and the applied code
dithers between the neighbouring codes so that its mean is the estimate. A pattern seen fewer than
`min_hits` times over a level's gears is FAIL `pattern starvation`.

**h1 and the codes.** The error DAC's step is twice the DFE step, so h1 in DFE steps is simply
A11 - A01, rounded once. h1 may be negative: the CTLE's codes with the widest one-tap eye
over-equalise, and the lane's pulse gives h1 of -47 mV at tt with boost 7. The DFE works with either
sign, with `cp = trim + h1` and `cm = trim - h1`. CHECK requires L11 >= Lmin, L01 >= Lmin and |h1|
below both levels, else FAIL `no signal`. A code that saturates is FAIL `code saturated` with the
slicer's index.

**DONE.** The same LMS keeps running at the track step, one pattern for `track_words` words and then
the other. At the end of each period h1 moves one step towards the estimate when the estimate is more
than half a step plus the hysteresis away, and the codes follow. The levels are checked again, and a
period with fewer than `track_min_hits` pattern samples is a loss of signal too (FAIL `no signal`):
with no input the DFE's own feedback holds the decisions at all ones or all zeros, so the levels
would stop moving.

## Failures

| code | cause | raised by |
|---|---|---|
| 1 | trim out of range | TRIM, with the slicer index |
| 2 | line not quiet | TRIM's S-curve check, with the slicer index |
| 3 | no data | WAIT_DATA's time-out |
| 4 | no signal | ADAPT's squelch, CHECK, DONE |
| 5 | pattern starvation | ADAPT |
| 6 | code saturated | CHECK and DONE, with the slicer index |
| 7 | time-out | WAIT_IDLE's time-out; the `pclk` watchdog |
| 8 | no clock | the `pclk` clock-alive detector |

The watchdog counts `pclk` cycles while the sequencer stays in one of TRIM, ADAPT and CHECK. The
clock-alive detector watches a heartbeat that toggles every eight words, and fires when it has not
moved for `ALIVE` `pclk` cycles after start. Either failure is held in `pclk`, so STATUS shows it
even while `clk_word` is stopped, and it is sent to the sequencer, which reports the same cause once
its clock runs again. Only soft reset clears it, and start is refused until then.

## Registers

APB3, byte addresses, 32-bit registers, no wait states. `pslverr` answers an unmapped address, a
write to a read-only register, a write to a parameter register while start is pending, and a start
that is refused (start pending, a failure held in `pclk`, or soft reset set). Codes are 7-bit two's
complement, one a byte lane (code k in bits 8k+6 to 8k).

| address | name | access | fields (reset value) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] start, write 1 (reads 0); [1] line_idle (0); [2] soft_reset (0) |
| 0x04 | BOOST | RW | [2:0] CTLE boost code (0) |
| 0x08 | OVERRIDE | RW | [0] drive the analog controls from the override registers (0); [1] cal_short; [2] frc_en; [3] frc_sel; [14:8] ce |
| 0x0C | OVERRIDE_CP | RW | cp0 to cp3 when overridden (0) |
| 0x10 | OVERRIDE_CM | RW | cm0 to cm3 when overridden (0) |
| 0x14 | TRIM | RW, P | [3:0] log2 of N, words a count, at most 10 (5); [21:16] trim limit in codes (63); [27:24] words between a code change and its count (4) |
| 0x18 | SCURVE | RW, P | [3:0] k in codes (4); [15:8] low, in 1/256 of the decisions (26); [23:16] high (230) |
| 0x1C | STEPS | RW, P | LMS steps as 2^-n error codes: [3:0] coarse (1), [7:4] fine (5), [11:8] track (6); [23:16] hysteresis in 1/256 DFE step (64) |
| 0x20 | ADAPT_WORDS | RW, P | [15:0] coarse words a level (128); [31:16] fine words a level (512) |
| 0x24 | TRACK | RW, P | [15:0] words a DONE period (128); [31:16] min_hits, pattern samples a level in ADAPT (64) |
| 0x28 | LEVEL | RW, P | [6:0] Lmin in error codes (7); [31:16] track_min_hits, pattern samples a DONE period (16) |
| 0x2C | WAIT | RW, P | [23:0] time-out of WAIT_IDLE and WAIT_DATA in words (0x100000) |
| 0x30 | SETTLE | RW, P | [15:0] settling words after `line_idle` clears (256) |
| 0x34 | WATCHDOG | RW | pclk cycles in one busy state (0x01000000) |
| 0x38 | ALIVE | RW | [15:0] pclk cycles without a heartbeat (1024) |
| 0x40 | STATUS | RO | [3:0] state; [7:4] cause; [11:8] slicer index (15 none); [12] trim done; [13] PRBS lock; [14] start pending |
| 0x44 | TRIM_CP | RO | trim codes of slicers 0 to 3 |
| 0x48 | TRIM_CM | RO | trim codes of slicers 4 to 7 |
| 0x4C | CODES_CP | RO | cp0 to cp3 as the sequencer drives them |
| 0x50 | CODES_CM | RO | cm0 to cm3 as the sequencer drives them |
| 0x54 | CODES_E | RO | [6:0] ce; [14:8] trim code of the error slicer; [23:16] h1 in DFE steps, signed |
| 0x58 | H1 | RO | h1 estimate A11 - A01 in DFE steps, signed, 8 fraction bits |
| 0x5C | LEVELS | RO | [15:0] L11, [31:16] L01, error codes above the trim, signed, 8 fraction bits |
| 0x60 | PRBS_ERRORS | RO | [23:0] bit errors since start or since DONE was entered, saturating |

P marks the parameter registers, which the start handshake carries. The override registers drive
the analog pins directly and are meant for bring-up. The sequencer does not see them.

With the tt plant at the reset values, calibration takes about 2,400 words (32 us at 75 MHz):
TRIM about 690, WAIT_DATA the settling count, ADAPT about 1,330.

## Logic bench

`benches/logic/run.py` runs rx_logic in Icarus under cocotb, closed around the bit-level plant of
`model/plant.py`, and the plain reset testbench `benches/logic/tb_reset.sv`. The plant's parameters
come from `tests/cases/plant_tt.json`, which `tests/cases/make_plant_case.py` makes from a model
run's plant.json (or a pulse response). A case that needs other parameters changes one thing in
code. Every case runs at `clk300` 3.334 ns and `pclk` 13.714 ns.

| case | what it does | passes when |
|---|---|---|
| nominal | the SoC clears `line_idle` after trim and starts its transmitter | DONE; every trim within one code of -offset / step; h1 within one step of the plant's; codes = trim +- h1; PRBS locked with no error over 512 words |
| late_transmitter | the transmitter starts 200 words after `line_idle` clears | DONE, h1 within one step |
| no_data | the SoC never clears `line_idle` | FAIL `no data` |
| dead_channel | `line_idle` clears, no transmitter | FAIL `no signal` |
| trim_out_of_range | slicer 6's offset at -1.1 x 64 steps | FAIL `trim out of range`, slicer 6 (`cal_fail_flagged`) |
| line_not_quiet | the transmitter sends during trim through a short that passes the whole line (gain 1) | FAIL `line not quiet` |
| clock_stop | `clk300` stops in ADAPT for 2,048 pclk cycles and restarts | FAIL `no clock` in STATUS while stopped and after; the sequencer in FAIL |
| no_clock_at_start | start written before `clk300` runs | FAIL `no clock`, before and after the clock starts |
| negative_h1 | the plant's h1 set to -55 mV | DONE with cp < cm in every phase, h1 within one step |
| drift | the plant's h1 moves 12 mV after DONE | still DONE after 2,000 words, h1 within one step of the new value, moved at least 3 steps |
| signal_lost | the transmitter stops after DONE | FAIL `no signal` |
| bit_error | one bit flipped on the line after PRBS lock | PRBS_ERRORS goes from 0 to exactly 1 |

The reset test counts output bits that are X or Z with `presetn` low before any clock, with the
clocks running in reset, and after reset (`reset_unknown_outputs`). `run.py --train PLANT_JSON --out
CODES_JSON --dir RUN_FOLDER` runs the nominal start-up alone on a given plant and writes the codes
for the model bench, and `--plot PNG` draws the nominal case's training trace
(`doc/plots/training_trace.png`).
