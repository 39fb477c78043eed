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

Each figure names the run that made it and whether it comes from the schematic (transistors of the
kit, no layout), an extracted layout or the model. No block is drawn yet, so no figure is from an
extracted layout; no model figure exists yet.

| figure | limit (specification) | tt | ss_hot | ss_cold | ff_cold | ff_hot | source, run |
|---|---|---|---|---|---|---|---|
| Bit errors, PRBS7 through the 16 dB channel | 0 | 0 | 0 | 0 | 0 | 0 | schematic; `runs/lane_*.txt` |
| Bits compared | >= 254 | 254 | 254 | 254 | 254 | 254 | schematic; `runs/lane_*.txt` |
| Inner conditional eye height at the slicer bus (mV) | >= 40 at ss | 265 | 247 | 230 | 276 | 215 | schematic slicers (not extracted); `runs/lane_*.txt` |
| Inner conditional eye width (UI) | >= 0.35 at ss | 0.78 | 0.84 | 0.81 | 0.80 | 0.82 | schematic; `runs/lane_*.txt` |
| Analog energy, clock buffers included (pJ/bit) | <= 12 at tt | 4.71 | 3.52 | 2.60 | 6.95 | 9.17 | schematic; `runs/lane_*.txt` |
| CTLE boost, top code (dB) | >= 12 | 17.7 | 14.9 | 18.4 | 17.9 | 15.7 | schematic; `runs/benches_quick.txt` |
| CTLE boost, lowest code (dB) | <= 3 | 0.19 | 0.33 | 0.34 | 0.07 | 0.09 | schematic; `runs/benches_quick.txt` |
| 20 mV resolved to rail (ps) | <= 700 at ss | 154 | 212 | 250 | - | - | schematic slicer (not extracted); `runs/benches_quick.txt` |
| Channel loss at 1.2 GHz (dB), 16 dB / 19 dB versions | 16.0-16.5 / 19.0-19.5 | 16.29 / 19.30 | | | | | ideal network in ngspice; `runs/benches_quick.txt` |
| Channel pulse, ladder against the model's S21 (%) | <= 5 | 0.26 | | | | | ngspice and the channel model; `runs/benches_quick.txt` |
| Bit errors through the 19 dB channel (stretch) | 0 | 0 | | | | | schematic; `runs/lane19_tt.txt` |

The lane rows come from `signoff sim signoff/anirx.toml lane --corner C`, one run a corner, each
record in `runs/` naming its commit; the whole of `signoff run` in CI gives them again at the final
commit: `bash .ci/run` on a clean clone, SIGNOFF OPEN with every failure on the pending list, the same figures within rounding (`runs/ci_signoff_run.txt`; the whole of CI took about 27 minutes on 8 cores, the five lanes and the 19 dB lane running side by side for 22 to 25 minutes each). Residual slicer offset after trim, the model's rows (margins, h1 error, hold
margin, model against transistors), the logic's and the flow's rows are not built yet (next issues) and
stand in `signoff/pending`. No figure here is from an extracted layout: `slicer_pair` is drawn in a
later step, and until then every row that the specification states on extracted slicers is judged on
the schematic (`signoff/pending`, `extracted-slicers`).

Plots: `doc/plots/channel_loss.png` (channel model, both versions), `doc/plots/eye_tt.png` (the tt
lane run of `runs/lane_tt.txt`: the bus less the applied threshold, after a one and after a zero).

Open items, every one with its reason, are in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command (installed on this machine, `signoff help`). It is the
project's sign-off: `signoff run signoff/anirx.toml` runs every bench at its rows' corners and judges
each figure against the specification's limits. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is not a
sign-off.

## Two commands

On a fresh machine with this machine's tools (ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`)
and Python 3.11:

    make lane      # sets up .venv from requirements.txt, then runs the lane at the typical corner
    make check     # sets up the same, then the tests: pytest, signoff run on each configuration, the pending list

`bash .ci/run` is what CI runs: it installs what it needs and calls `make check`.
One bench at one corner is `make sim BENCH=ctle_ac CORNER=ss_cold`. A bare `signoff sim ...` line works
only with the venv's Python first on the path (`. .venv/bin/activate` after `make setup`), because the
benches' scripts import numpy and scipy.
Other targets: `make model` (the model bench at the typical corner), `make sweep` (the lane at every
corner, one at a time, results recorded in `runs/`), `make crossed` (each block's shortest bench and the
model at the four crossed corners, recorded in `runs/crossed.txt`), `make channel` (regenerate the
channel ladders) and `make plots`.

## Layout of the project

| folder | what |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices: `rx_term`, `ctle_stage`, `bus_couple`, `lane_bias`, `clk_buf`, `strongarm`, `sr_latch`, `slicer_dac`, `dfe_mux`, `demux`; levels `ctle`, `slicer_pair`, `err_slicer`, `lane_front`, `lane_core`, `lane` |
| `benches/` | ngspice decks (`channel`, `ctle_ac`, `slicer_regen`, `slicer_path` with its post script), the slicer trim bench `slicer_trim.py`, the model and lane benches `lane.py` (`--mode model`, `--mode lane`), the logic's bench in `logic/`, the generated channel ladders in `gen/`, behavioural stand-ins in `behavioural/` (not product circuits) |
| `model/` | the channel model and ladder generator, and the lane's model: pulse response and tail, CTLE fit, slicer tables, PDA, statistical eye, budgets, the bit-level plant (`model/README.md`) |
| `rtl/` | the logic in SystemVerilog: deserialiser, PRBS7, sequencer, APB registers, top (`rtl/README.md`) |
| `signoff/` | the configuration `anirx.toml`, the locked limits, the pending list; `crossed/` the crossed corners (outside CI) |
| `tests/` | pytest, `faults/` (deliberate test bugs that signoff plants), `cases/` (inputs the project writes, with their generators) |
| `doc/` | `datasheet.md`, `design_review.rst` (every review finding, its fix and what covers it), `failures.md`, `plots/` |
| `runs/` | records of runs, each naming its command and commit |
