# anirx

anirx is a 2.4 Gb/s NRZ receiver slice in IHP SG13G2 1.2 V CMOS, from pad to a 32-bit parallel word,
for the host link of an accelerator SoC over a long board route (16 dB at the 1.2 GHz Nyquist
frequency). The lane terminates the line, equalises it with a two-stage CTLE, slices it with a
quarter-rate loop-unrolled one-tap DFE from four 600 MHz clock phases and demultiplexes the decisions
to eight bits at 300 MHz. The logic (`rtl/`) takes them to 32-bit words, trains the lane (slicer offset
trim, then the DFE tap by sign-sign LMS on the error slicer) and checks PRBS7.

```
 bench TX        channel (fitted line, 1 connector)      anirx lane (IHP SG13G2, 1.2 V)
 0.9 Vppd  200fF ======================================= 200fF
 50R/side  |                                             |  rx_term -> ctle_stage -> ctle_stage -> bus_couple --+-- sbus (9 slicers)
                                                         |  100R rppd   Gm(N+P)+TIA  Gm(N+P)+TIA   (AC, 0.7 vdd) |
  ck0..ck3 (600 MHz, bench) -> clk_buf x4 (equal loads)                cal_short                                 |
                                  |            +-----------------------------------------------------------------+
                                  v            v                 v                 v
                            slicer_pair[0]  slicer_pair[1]  slicer_pair[2]  slicer_pair[3]   err_slicer (phase 0)
                            (+h1,-h1 StrongARMs with DACs, SR latches, mux into a latch; sel of phase k = d(k-1))
                                  \______ retime on ck(k+2), align on ck1, 1:2 demux (clk300 = ck3/2) ______/
                                                       | q[7:0], qe[1:0], clk300
                                                       v
                                        rx_logic (RTL): 8:32, PRBS7, trim and SS-LMS, APB registers
```

## Results

The figures below come from the CI run of 3a9157d (`bash .ci/run` on a clean clone, two cores,
`runs/ci_signoff_run.txt`), and the datasheet (`doc/datasheet.md`) gives every figure with its
source and run. "Schematic, extracted pair" means a transistor run in which the slicer pair of every
phase is the drawn block's extraction and every other block is schematic. The lane carries PRBS7
through the 16 dB channel on the codes the logic trained on the model, with no error in 254 bits at
each of the five corners.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| Bit errors, PRBS7 through the 16 dB channel | 0 | 0 of 254 | every corner | schematic, extracted pair |
| Trims with PRBS7 sent through TRIM against an idle line's | <= 1 code | 1 code | ss_cold, ff_hot | RTL on the model, plant from schematic, extracted pair |
| Inner conditional eye height at the slicer input | >= 40 mV | 223 mV | ss_cold | schematic, extracted pair |
| Inner conditional eye width | >= 0.35 UI | 0.80 UI | ss_cold | schematic, extracted pair |
| CTLE boost at 1.2 GHz, top code | >= 12 dB | 15.0 dB | ss_hot | schematic |
| CTLE boost at 1.2 GHz, lowest code | <= 3 dB | 0.41 dB | ss_hot | schematic |
| Residual slicer offset after trim, 30 mismatch samples | <= 12 mV | 11.5 mV (sigma before trim 12.0 mV) | tt, sample 4 | schematic, extracted pair |
| 20 mV resolved to rail | <= 700 ps | 369 ps | ss_cold | extracted pair |
| Analog energy, clock buffers included | <= 12 pJ/bit | 4.90 pJ/bit | tt | schematic, extracted pair |
| Model against transistors, inner eye height | <= 20 % | 7.2 % | ff_cold | model and schematic, extracted pair |
| Model voltage margin / timing margin | >= 0 | 90.8 mV / 0.36 UI | ff_hot / ss_cold | model |
| Applied h1 against the pulse's | <= 4 mV | 3.23 mV | ff_hot | model |
| Hold margin of the DFE latches, retimer and demux | >= 0 | 158 ps | ff_cold | model |
| Logic bench, failed cases / reset outputs X or Z | 0 / 0 | 0 of 12 / 0 | | RTL simulation |
| Routed logic: setup / hold slack, violations | >= 0 / >= 0, 0 | +0.188 / +0.091 ns, 0 | slow and fast cells | routed logic |
| Stretch: bit errors through the 19 dB channel | 0 | 0 of 254 | tt | schematic, extracted pair |
| Stretch: vertical margin at 1e-12 | >= 15 mV | 81.2 mV | ff_hot | model |
| In-lane threshold against its DAC (the project's own row) | <= 10 % | 12.3 % | ss_hot | schematic, extracted pair |

Every row is met except the last, which is the project's own and stands in `signoff/pending` with its
measured cause, so signoff's verdict is SIGNOFF OPEN and not a sign-off. The slicer pair's own
configuration gives SIGNOFF PASS. A crossed corner outside CI (fast devices, -40 C, high-R and high-C
passives) does not train yet, because the CTLE's gain follows its passives (`runs/crossed.txt`).

## Two commands

On a machine with this machine's tools (ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`,
OpenROAD-flow-scripts under `$FLOW_HOME`) and Python 3.11:

    make lane      # sets up .venv from requirements.txt, draws and extracts the slicer pair, runs the lane at tt
    make check     # sets up the same, then the tests: pytest, signoff run on each configuration, the pending list

`bash .ci/run` is what CI runs. It installs what it needs and calls `make check`, which runs as many
simulations at a time as there are cores, up to four. One bench at one corner is
`make sim BENCH=ctle_ac CORNER=ss_cold`. A bare `signoff sim ...` line works only with the venv's
Python first on the path (`. .venv/bin/activate` after `make setup`), because the benches' scripts
import numpy and scipy.

Other targets: `make layout` (the slicer pair's GDS and extraction, which every bench target runs
first), `make layout-png` (its plot), `make model` (the model bench at the typical corner), `make sweep`
(the lane at every corner, one at a time, results recorded in `runs/`), `make crossed` (each block's
shortest bench and the model at the four crossed corners, recorded in `runs/crossed.txt`), `make
channel` (regenerate the channel netlists), `make plots`, `make drift` (the lane at ss_hot and ff_cold
on the codes found at tt, recorded in `runs/drift.txt`), `make flow` (the logic's OpenROAD flow,
`flow/README.md`) and `make datasheet`.

## Sign-off

The project needs the `signoff` command (installed on this machine, `signoff help`). It is the
project's sign-off: `signoff run signoff/anirx.toml` runs every bench at its rows' corners and judges
each figure against the specification's limits, which `signoff/anirx.limits.toml` holds as an equal
copy of the locked limits. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`, which CI
prints), and that is not a sign-off. `signoff/slicer_pair.toml` holds the drawn slicer pair alone,
with DRC, LVS and its resolve row.

CI runs on two cores within 120 minutes. The CI run of 3a9157d took 1 h 7 min of wall time and 129
CPU-minutes on two cores of a machine whose tt lane deck runs at 9.43 us a MOS and Newton iteration,
which is 88 minutes and 170 CPU-minutes on the reference scale of the architecture's cost plan
(12.4 us, section 9.1). Each bench's share, measured and scaled, is in `runs/ci_budget.txt`. Four
bench lines are over their budget (slicer_trim, the model bench, the flow and the small benches), and
each is an open item in `signoff/pending`.

## The model and lane benches

`benches/lane.py` measures the lane's blocks at one corner, fits the model, trains the real logic on
it and, in lane mode, runs the whole transistor lane on the codes it found. Each measurement is a
plain ngspice deck in `benches/decks/` (`ac`, `dac`, `clocks`, `settle`, `full_swing`, `aperture` or
`instant`, `thresholds`, `probes`, `sensitivity`, `demux`, `lane`). The driver copies the deck into
the run folder beside the include file it writes (parameters as `.param` lines and the generated
stimuli) and `corner.inc` (the corner's models, the cells, the levels, the bench parts of
`decks/parts.sp`, the line), so the deck that made a figure can be opened and rerun there with
`ngspice -b NAME.sp`. Steps hand their results on by name, the first steps that
`benches/channel_timestep.py` shares live in `benches/bus_steps.py`, and the arithmetic lives in
`model/`. Every deck runs in its own bench's folder from nothing, and no bench reads another run's
outputs.

The slicer decks hold the drawn slicer pair's extraction with each DAC at a fixed code standing as its
Thevenin divider and MIMs (`slicer_pair_static`, written by `benches/spice.py` from the netlist the
bench is given), because a static DAC's 112 transistors would double those decks' time. The DAC
tables come from `slicer_dac` at fourteen codes and the bits' weights. The thresholds deck holds each
phase's slicers as the lane does: phase 0's error slicer gives the levels L11 and L01, and phase 2
holds the error slicer's code-0 dummy on the lane's divider and MIMs, which
`tests/test_thresholds_context.py` checks against `circuits/lane_core.sp`. The model takes a threshold
table a phase wherever phase 0 and phase 2 differ by more than the deck's 1.0 mV resolution.

Every deck on the line takes it with its lossless delay 8 ns shorter, which moves the bus by less
than 0.5 mV (`runs/channel_timestep.txt`), so no deck idles while the first bits cross the line. The
channel netlists hold the line's DC resistance, because the fits of Zc and H are held to their exact
values at DC, and the tests check every run's even- and odd-mode conductance from DC to 1 THz in
ngspice (`runs/channel_dc.txt`).

The lane bench prints its transistor deck's MOS count, Newton iterations and CPU (`deck_mos`,
`deck_iterations`, `deck_cpu_s`, `deck_us_per_mos_iteration`). The last one states the machine's
speed on the reference scale of the architecture's cost plan, section 9.1.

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

## Layout of the project

| folder | what |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices: `rx_term`, `ctle_stage`, `bus_couple`, `lane_bias`, `clk_buf`, `strongarm`, `sr_latch`, `slicer_dac`, `dfe_mux`, `demux`; levels `ctle`, `slicer_pair`, `err_slicer`, `lane_front`, `lane_core`, `lane`; `rppd_fit.inc`, the rppd fit that every divider is sized from |
| `layout/` | the slicer pair's layout script (`slicer_pair.py`, with `--png`) and `combine.py`, which merges the extraction's parallel fingers |
| `benches/` | ngspice decks (`channel`, `ctle_ac`, `slicer_regen`, `slicer_path` with its post script), the slicer trim bench `slicer_trim.py`, the model and lane benches `lane.py` (`--mode model`, `--mode lane`) with `bus_steps.py`, a deck a step in `decks/` and the deck runner `spice.py`, the logic's bench in `logic/`, the generated channel netlists in `gen/`, the channel's time-step comparison `channel_timestep.py` (outside CI) |
| `model/` | the bit rate (`rate.py`), the channel model and the generator of its netlists, and the lane's model: pulse response and tail, CTLE fit, cursor fit, slicer tables, PDA, statistical eye, budgets, the bit-level plant (`model/README.md`) |
| `rtl/` | the logic in SystemVerilog: deserialiser, PRBS7, sequencer, APB registers, top (`rtl/README.md`) |
| `flow/` | the logic's OpenROAD flow (`flow/README.md`): `run.sh`, `config.mk`, the SDC, its Tcl hooks and `figures.py`, which reads the routed slack and violations |
| `signoff/` | the configuration `anirx.toml`, the locked limits, the pending list; `crossed/` the crossed corners (outside CI) |
| `tests/` | pytest, `faults/` (deliberate test bugs that signoff plants), `cases/` (inputs the project writes, with their generators) |
| `doc/` | `datasheet.md` (generated by `make_datasheet.py` from `datasheet.in.md` and the sign-off tables), `design_review.rst` (every review finding, its fix and what covers it), `failures.md`, `plots/` |
| `runs/` | records of runs, each naming its command and commit; `signoff/` the tables of the last sign-off run |
