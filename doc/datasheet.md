# anirx datasheet

2.4 Gb/s NRZ receiver slice, IHP SG13G2 1.2 V CMOS, pad to eight bits at 300 MHz, with the logic
that takes them to 32-bit words, trains the lane and checks PRBS7. Every figure says where it comes
from: **schematic** (transistors of the kit, no layout), **extracted** (a transistor run with the
drawn slicer pair's extraction in all four phases and the other blocks schematic) or **model** (the lane's model, fitted to block simulations at the same corner), and which
run made it (`runs/` holds each record with its commit).

## Operating conditions

| | |
|---|---|
| Supply | 1.2 V +-5 % (1.14 to 1.26 V) |
| Temperature | -40 to 125 C |
| Corners run | tt 1.2 V 27 C; ss_hot 1.14 V 125 C; ss_cold 1.14 V -40 C; ff_cold 1.26 V -40 C; ff_hot 1.26 V 125 C (res/cap wcs at ss, bcs at ff) |
| Data rate | 2.4 Gb/s NRZ (UI 416.7 ps) |
| Clocks | four 600 MHz phases, one UI apart (bench sources); clk300 out |
| Reference | 50 uA into `iref` |
| Channel | the project's 16 dB stripline (SDD21 16.29 dB at 1.2 GHz, schematic of the ideal network, `channel` bench), 200 fF a pad side at both ends, 100 nF board coupling |

## Interface

| pin | dir | what |
|---|---|---|
| `pad_p`, `pad_n` | in | line, behind the board's coupling capacitors; 100 ohm differential to a vdd/2 tap |
| `ck0..ck3` | in | 600 MHz phases; phase k rises k UI after phase 0 |
| `iref` | in | 50 uA reference current, flowing in |
| `boost0..2` | in | CTLE boost code, 0 (least) to 7 (most) |
| `cal_short` | in | 1: short across the pads for offset trim (line idle only) |
| `frc_en`, `frc_sel` | in | 1: every phase's DFE mux takes `frc_sel` in place of the previous decision |
| `cpK_0..6`, `cmK_0..6` | in | phase K's +h1 and -h1 slicer thresholds, 7-bit two's complement, about 3 mV a step |
| `ce0..6` | in | error slicer (phase 0) threshold, about 6 mV a step |
| `q0..q7` | out | eight bits a 300 MHz cycle; q0 the earliest (phase 0), q4 phase 0 of the next four |
| `qe0`, `qe1` | out | the error slicer's decisions for q0's and q4's bits |
| `clk300` | out | 300 MHz (ck3 / 2); q and qe change on its falling edge |

The logic (`rx_logic`) takes q, qe and clk300 and drives the codes, `cal_short` and the forced
selection; its ports, clocks and APB registers are in `rtl/README.md`.

## Electrical figures

Five corners. The lane rows are one run of `signoff sim signoff/anirx.toml lane --corner C` a corner
at commit b5c85d3 (`runs/lane_extracted.txt`); the model rows, and the rows marked schematic, are from
the same runs, and equal CI's (`runs/ci_signoff_run.txt`).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|---|
| Lane supply current, clock buffers included (mA) | 9.80 | 7.83 | 5.92 | 13.6 | 17.9 | | extracted |
| Energy (pJ/bit) | 4.90 | 3.72 | 2.81 | 7.16 | 9.42 | <= 12 at tt | extracted |
| Bit errors, 254 bits of PRBS7, 16 dB channel | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| Inner conditional eye at the slicer bus (mV / UI) | 277 / 0.83 | 245 / 0.84 | 219 / 0.80 | 291 / 0.80 | 223 / 0.86 | >= 40 / 0.35 at ss | extracted |
| Full-swing pulse at the bus, h0 / h1 (mV) | 185 / -36 | 169 / -10 | 166 / -27 | 181 / -44 | 141 / -20 | | schematic |
| Boost code (the model's widest PRBS7 eye) | 6 | 6 | 6 | 6 | 6 | | model |
| PDA eye, PRBS7 / random data (mV) | 292 / -200 | 256 / -258 | 248 / -181 | 297 / -194 | 230 / -195 | | model |
| Voltage margin (mV) | 129 | 109 | 106 | 132 | 98 | >= 0 | model |
| Timing margin (UI) | 0.61 | 0.62 | 0.59 | 0.61 | 0.66 | >= 0 | model |
| Vertical margin at 1e-12 (mV, estimate with 1 mV rms noise and 3 ps rms RJ) | 111 | 93 | 97 | 110 | 74 | >= 15 (stretch) | model |
| h1 error of the trained codes (mV) | 1.3 | 3.1 | 1.7 | 0.7 | 2.1 | <= 4 | model |
| Hold margin (ps) | 200 | 290 | 265 | 158 | 168 | >= 0 | model and schematic |
| Model against transistors, inner eye (%) | 4.4 | 5.1 | 7.2 | 6.3 | 3.6 | <= 20 | model and extracted |
| DFE DAC step at the slicer input (mV) | 2.96 | 2.92 | 2.93 | 3.07 | 3.11 | 3 +-10 % | schematic |
| In-lane threshold against its DAC, worst slicer (%) | 4.0 | 5.2 | 10.2 | 2.0 | 1.9 | <= 10 (unmet at ss_cold) | schematic slicers, CI |
| Slicer sensitivity, smallest input retimed in time (mV) | < 0.5 | < 0.5 | 0.69 | < 0.5 | < 0.5 | | schematic |
| Sampling instant after the bench edge (ps) | 282 | 360 | 382 | 216 | 215 | | schematic |

Block figures, from the block benches (`runs/benches_quick.txt`, five corners where not stated):

| figure | value | limit | source |
|---|---|---|---|
| CTLE boost at 1.2 GHz over the 10 MHz plateau, code 7 / code 0 (dB) | 14.9 to 18.2 / 0.18 to 0.43 | >= 12 / <= 3 | schematic; `ctle_ac` |
| Slicer: 20 mV to rail, both StrongARMs of the pair, both signs (ps) | 320 (ss_hot), 369 (ss_cold) | <= 700 at ss | extracted; `slicer_regen`, `runs/slicer_pair_signoff.txt` |
| Slicer pair to retimed bit, +-3 mV: slack (ps) | 142 (ss_hot), 67 (ss_cold), no wrong bit | >= 0 | schematic; `slicer_path` |
| Residual offset after trim, 30 mismatch samples at tt (mV) | 1.5 to 9.5 (raw offset sigma 11.3) | <= 12 | extracted pair, schematic error slicer; `slicer_trim`, `runs/ci_signoff_run.txt` |
| Bit errors, 254 bits of PRBS7 through the 19 dB channel at tt | 0 (eye 205 mV / 0.83 UI) | 0 (stretch) | extracted; `lane19`, `runs/ci_signoff_run.txt` |

The slicer pair's layout: 84.8 x 148.2 um (12,723 um^2), 218 devices, zero DRC errors and an LVS
match, 1,498 fF of wiring capacitance in its extraction (`signoff run signoff/slicer_pair.toml`,
`runs/slicer_pair_signoff.txt`). The DFE slicers' tables in the model (threshold gain and offsets,
aperture, sensitivity, clock pins) are still measured on the schematic slicers.

Not measured: noise in transient (ngspice's devices are silent there; the model's 1 mV rms is an
assumption), any low error rate on transistors (254 bits a corner prove none; the model's rates are
estimates), and any block but the slicer pair on a layout. At the crossed corner of fast devices, -40 C and
1.26 V with high-R, high-C passives the lane does not train (`runs/crossed.txt`).
