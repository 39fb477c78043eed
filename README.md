# anirx

anirx is a 2.4 Gb/s NRZ receiver slice in IHP SG13G2 1.2 V CMOS, from pad to a 32-bit parallel word,
for the host link of an accelerator SoC over a long board route (16 dB at the 1.2 GHz Nyquist
frequency). It is a lane that terminates the line, equalises it with a two-stage CTLE, slices it with a
quarter-rate loop-unrolled one-tap DFE from four 600 MHz clock phases and demultiplexes the decisions
to eight bits at 300 MHz. The logic (`rtl/`) takes them to 32-bit words, trains the lane (slicer offset
trim, then the DFE tap by sign-sign LMS on the error slicer) and checks PRBS7.

```
 bench TX        channel (RLGC ladder, 1 connector)      anirx lane (IHP SG13G2, 1.2 V)
 0.9 Vppd  200fF ======================================= 200fF
 50R/side  |                                             |  rx_term -> ctle_stage -> ctle_stage -> bus_couple --+-- sbus (9 slicers)
                                                         |  100R rppd   Gm(N+P)+TIA  Gm(N+P)+TIA   (AC, 0.7 vdd) |
  ck0..ck3 (600 MHz, bench) -> clk_buf x4 (equal loads)  cal_short                                               |
                                  |            +-----------------------------------------------------------------+
                                  v            v                 v                 v
                            slicer_pair[0]  slicer_pair[1]  slicer_pair[2]  slicer_pair[3]   err_slicer (phase 0)
                            (+h1,-h1 StrongARMs with DACs, SR latches, mux into a latch; sel of phase k = d(k-1))
                                  \______ retime on ck(k+2), align on ck1, 1:2 demux (clk300 = ck3/2) ______/
                                                       | q[7:0], qe[1:0], clk300
                                                       v
                                        rx_logic (RTL): 8:32, PRBS7, trim and SS-LMS, APB registers
```

The product's specification and its plan are the project's own documents (*anirx specification*,
*anirx architecture*, *anirx design review of the plan*); the limits signoff holds the design to are in
`signoff/anirx.limits.toml` (an equal copy of the locked limits).

## Results

Each figure below names its source and the run that made it. The slicer pair of every phase (both
StrongARMs with their SR latches, both threshold DACs and the mux) is drawn and simulated from its
extraction (Magic, capacitance only, `layout/`); the error slicer, the dummies, the front end, the
clocks and the demux are schematic. "Extracted pair" below means a transistor run with the drawn pair
in all four phases. The lane figures come from `signoff sim signoff/anirx.toml lane --corner C` at
the five corners at commit b5c85d3 (`runs/lane_extracted.txt`); CI's `signoff run` gives them again at
the final commit (`runs/ci_signoff_run.txt`). The model bench still measures the DFE slicers on the
schematic (`signoff/pending`, `model-extracted-slicers`), so the model rows are unchanged by the
drawing.

| figure | limit (specification) | tt | ss_hot | ss_cold | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| Bit errors, PRBS7 through the 16 dB channel, on the logic's codes | 0 | 0 | 0 | 0 | 0 | 0 | extracted pair |
| Bits compared | >= 254 | 254 | 254 | 254 | 254 | 254 | extracted pair |
| Inner conditional eye height at the slicer bus (mV) | >= 40 at ss | 277 | 245 | 219 | 291 | 223 | extracted pair |
| Inner conditional eye width (UI) | >= 0.35 at ss | 0.83 | 0.84 | 0.80 | 0.80 | 0.86 | extracted pair |
| Analog energy, clock buffers included (pJ/bit) | <= 12 at tt | 4.90 | 3.72 | 2.81 | 7.16 | 9.42 | extracted pair |
| Model against transistors, inner eye height (%) | <= 20 | 4.4 | 5.1 | 7.2 | 6.3 | 3.6 | model and extracted pair |
| Voltage margin (mV) | >= 0 | 129 | 109 | 106 | 132 | 98 | model |
| Timing margin (UI) | >= 0 | 0.61 | 0.62 | 0.59 | 0.61 | 0.66 | model |
| h1 applied by the logic against the pulse's (mV) | <= 4 | 1.3 | 3.1 | 1.7 | 0.7 | 2.1 | model |
| Hold margin, DFE latches and demux (ps) | >= 0 | 200 | 290 | 265 | 158 | 168 | model and schematic |
| Vertical margin at 1e-12, 1 mV rms noise, 3 ps rms RJ (mV, stretch) | >= 15 | 111 | 93 | 97 | 110 | 74 | model (an estimate) |
| In-lane threshold against its DAC, worst slicer (%) | <= 10 (project) | 4.0 | 5.2 | 10.2 (unmet) | 2.0 | 1.9 | schematic slicers (`runs/ci_signoff_run.txt`) |
| Boost code chosen by the model's PDA | | 6 | 6 | 6 | 6 | 6 | model |

| figure | limit | value | source, run |
|---|---|---|---|
| CTLE boost, top code / lowest code (dB) | >= 12 / <= 3 | 14.9 to 18.2 / 0.18 to 0.43 over five corners | schematic; `ctle_ac`, `runs/benches_quick.txt` |
| 20 mV resolved to rail, worse of both StrongARMs and both signs (ps) | <= 700 at ss | 320 (ss_hot), 369 (ss_cold) | extracted pair; `slicer_regen` in both configurations, `runs/slicer_pair_signoff.txt` |
| Slicer pair: DRC errors / LVS / area / wiring capacitance | 0 / match | 0 / match (218 devices, 24 ports) / 12,723 um^2 (84.8 x 148.2 um) / 1,498 fF | layout; `signoff run signoff/slicer_pair.toml`, `runs/slicer_pair_signoff.txt` |
| Slicer to retimed bit at +-3 mV, slack (ps) / wrong bits | >= 0 / 0 at ss (project) | 142 / 0 (ss_hot), 67 / 0 (ss_cold) | schematic; `slicer_path`, `runs/benches_quick.txt` |
| Residual offset after trim, 30 mismatch samples at tt (mV) | <= 12 | 1.5 to 9.5 (raw offset sigma 11.3) | extracted pair, schematic error slicer; `slicer_trim`, `runs/ci_signoff_run.txt` |
| Logic bench: failures / cases / unknown outputs after reset / calibration failure flagged | 0 / >= 1 / 0 / >= 1 | 0 / 12 / 0 / 1 | RTL in Icarus on the model's plant; `logic` |
| Bit errors through the 19 dB channel, 254 bits at tt (stretch) | 0 | 0 (eye 205 mV / 0.83 UI) | extracted pair; `lane19`, `runs/ci_signoff_run.txt` |

The in-lane threshold row is the project's own: the plan holds every slicer's threshold, measured in
the lane with the bus driven by the CTLE and the slicers clocked, within 10 % of its DAC's value. It is
met at four corners and not at ss_cold, where it came out at 6.1 % (`runs/model_five_corners.txt`),
9.6 % (`runs/lane_ss_cold.txt`) and 10.2 % (CI). The worst slicer there is at code +5, where 1 mV is
7 %, and the DFE table's gain is 1.05 to 1.07. The row stands on the pending list with its three
attempts (`doc/failures.md`).

The voltage budget subtracts the specification's 12 mV for the trimmed offset, which `slicer_trim`
holds for every one of its 30 mismatch samples. The random-data PDA eye is negative at every corner
(about -60 to -260 mV): the worst case over every cursor out to 20 us adds up the couplings' long tail.
The model prints it beside the PRBS7 figure, and the statistical eye gives random data's margin at
1e-12.

The crossed corners (slow devices cold and fast devices hot at their supply ends, each against the
other passives corner) run outside CI with `make crossed` (`runs/crossed.txt`). Every block's row
holds there, and the model's rows hold at three of the four. At fast devices, -40 C and 1.26 V with
high-R, high-C passives the lane does not train (`signoff/pending`, `crossed-ff_cold_wcs`).

Plots: `doc/plots/channel_loss.png` (channel model, both versions), `doc/plots/eye_tt.png` (the tt
lane run of `runs/lane_tt.txt`: the bus less the applied threshold, after a one and after a zero),
`doc/plots/bathtub_ss_cold.png` (the model's statistical eye at ss_cold, `runs/lane_ss_cold.txt`) and
`doc/plots/training_trace.png` (the logic's codes and levels on the plant of `tests/cases/plant_tt.json`).

Open items, every one with its reason, are in `signoff/pending`, which CI prints.

## Layout

The slicer pair of one phase is the project's one drawn block (`layout/slicer_pair.py`, rendered in
`doc/plots/slicer_pair_layout.png`). It is 84.8 x 148.2 um (12,723 um^2). Each device comes from the kit's
PCells, and the script wires them with explicit shapes on Metal1 to Metal4. Rows run from the +h1
DAC at the top, through the +h1 StrongARM and its latch, the mux, the mirrored -h1 StrongARM and latch,
to the mirrored -h1 DAC at the bottom.

- In each StrongARM the input and threshold pairs are split into halves on one tail node, placed
  A C B D | C A D B about the centre line, so a linear gradient cancels in each side's sum. The
  integrating nodes and the outputs cross over on the centre line, so every coupling into one side is
  matched on the other.
- Every DAC sink is a 0.5 x 4 um finger of the unit device, and the bits' centroids share one point
  (bit 6 in four rows round bit 5 and bit 4), so the step's matching holds as drawn. Inside the DAC
  the two threshold nodes carry 60.8 and 61.0 fF of wiring; thr_n's longer route to the StrongARM
  brings them to 70.5 and 71.7 fF in the pair, beside 340 fF of MIM on each.
- The phase clock enters on Metal4 at the right edge and reaches a tee between the two StrongARMs'
  clock pins. The branches to both StrongARMs and to the mux's clock pin are each 10.8 um.
- The slicer bus enters at the left edge and runs to both StrongARMs between vss shields on Metal3
  and Metal4. It never runs beside the clock.
- Wells and substrate are tied inside each sub-cell. Every port is labelled on Metal3 or Metal4 in
  the top cell, and the nets that benches probe (op_p, op_n, om_p, om_n, qpb, qmb, tp_p, tp_n, tm_p,
  tm_n) carry labels too.

`make layout` writes `build/layout/slicer_pair.gds` (never committed) and extracts it through
`signoff extract`. Magic writes each finger as its own transistor, 1,062 of them, so
`layout/combine.py` merges the parallel fingers of each device into one instance with m (203
transistors, every capacitor kept). The configurations simulate that netlist, and signoff checks it
against the schematic and Magic's capacitance. `signoff/slicer_pair.toml` holds the block alone. It
requires DRC and LVS, and its resolve row is judged on the extracted pair at ss_hot and ss_cold. Its
fault draws the +h1 StrongARM's out_p to its latch the long way on Metal4. The fault passes DRC and
LVS, and the resolve row catches it. There was no wire estimate inside the pair to remove. The
estimates outside it (clock spines, the bus, the decisions' routes to the demux) stay.

## Sign-off

The project needs the `signoff` command (installed on this machine, `signoff help`). It is the
project's sign-off: `signoff run signoff/anirx.toml` runs every bench at its rows' corners and judges
each figure against the specification's limits. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is not a
sign-off.

## Two commands

On a fresh machine with this machine's tools (ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`)
and Python 3.11:

    make lane      # sets up .venv from requirements.txt, draws and extracts the slicer pair, runs the lane at tt
    make check     # sets up the same, then the tests: pytest, signoff run on each configuration, the pending list

`bash .ci/run` is what CI runs: it installs what it needs and calls `make check`. On this machine
(8 cores, alone) the whole of it took 51 minutes of wall time and 198 CPU-minutes at commit 7826ad1
(`runs/ci_signoff_run.txt`), just under the 200 CPU-minutes that CI allows, so the next part that CI
runs must come with time saved elsewhere. The five lanes, the 19 dB lane and the slicer DAC fault's
five model runs are its longest parts. With the extracted pair in all four phases the lane deck costs
642 s of CPU at tt for 290 bits simulated (2.2 s a bit, 254 of them compared) and 552 to 700 s at the
other corners (`runs/lane_extracted.txt`), about what the schematic pair cost.
One bench at one corner is `make sim BENCH=ctle_ac CORNER=ss_cold`. A bare `signoff sim ...` line works
only with the venv's Python first on the path (`. .venv/bin/activate` after `make setup`), because the
benches' scripts import numpy and scipy.
Other targets: `make layout` (the slicer pair's GDS and extraction, which every bench target runs
first), `make layout-png` (its plot), `make model` (the model bench at the typical corner), `make sweep` (the lane at every
corner, one at a time, results recorded in `runs/`), `make crossed` (each block's shortest bench and the
model at the four crossed corners, recorded in `runs/crossed.txt`), `make channel` (regenerate the
channel ladders) and `make plots`.

## Layout of the project

| folder | what |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices: `rx_term`, `ctle_stage`, `bus_couple`, `lane_bias`, `clk_buf`, `strongarm`, `sr_latch`, `slicer_dac`, `dfe_mux`, `demux`; levels `ctle`, `slicer_pair`, `err_slicer`, `lane_front`, `lane_core`, `lane` |
| `layout/` | the slicer pair's layout script (`slicer_pair.py`, with `--png`) and `combine.py`, which merges the extraction's parallel fingers |
| `benches/` | ngspice decks (`channel`, `ctle_ac`, `slicer_regen`, `slicer_path` with its post script), the slicer trim bench `slicer_trim.py`, the model and lane benches `lane.py` (`--mode model`, `--mode lane`), the logic's bench in `logic/`, the generated channel ladders in `gen/` |
| `model/` | the channel model and ladder generator, and the lane's model: pulse response and tail, CTLE fit, slicer tables, PDA, statistical eye, budgets, the bit-level plant (`model/README.md`) |
| `rtl/` | the logic in SystemVerilog: deserialiser, PRBS7, sequencer, APB registers, top (`rtl/README.md`) |
| `signoff/` | the configuration `anirx.toml`, the locked limits, the pending list; `crossed/` the crossed corners (outside CI) |
| `tests/` | pytest, `faults/` (deliberate test bugs that signoff plants), `cases/` (inputs the project writes, with their generators) |
| `doc/` | `datasheet.md`, `design_review.rst` (every review finding, its fix and what covers it), `failures.md`, `plots/` |
| `runs/` | records of runs, each naming its command and commit |
