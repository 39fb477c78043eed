# anirx datasheet (first cut)

2.4 Gb/s NRZ receiver slice, IHP SG13G2 1.2 V CMOS, pad to eight bits at 300 MHz (the 8:32 logic
comes next). Every figure says where it comes from: **schematic** (transistors of the kit, no
layout), **extracted** (a drawn block's extraction; none yet) or **model** (none yet); and which run
made it (`runs/` holds each record with its commit).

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

## Electrical figures

| figure | tt | slow | fast | limit | source, run |
|---|---|---|---|---|---|
| Lane supply current (mA), clock buffers included | 9.41 | 7.41 (ss_hot) | 17.5 (ff_hot) | | schematic; `runs/lane_*.txt` |
| Energy (pJ/bit) | 4.71 | 3.52 (ss_hot) | 9.17 (ff_hot) | <= 12 at tt | schematic; `runs/lane_*.txt` |
| Bit errors, 254 bits of PRBS7, 16 dB channel | 0 | 0 (ss_hot) | 0 (ff_cold, ff_hot) | 0 | schematic; `runs/lane_*.txt` |
| Inner conditional eye at the slicer bus (mV / UI) | 265 / 0.78 | 247 / 0.84 (ss_hot) | 215 / 0.82 (ff_hot) | >= 40 / 0.35 at ss | schematic; `runs/lane_*.txt` |
| Bit errors, 19 dB channel (stretch) | 0 | | | 0 | schematic; `runs/lane19_tt.txt` |
| CTLE boost at 1.2 GHz over the 10 MHz plateau, code 7 / code 0 (dB) | 17.7 / 0.19 | 14.9 / 0.33 (ss_hot) | 15.7 / 0.09 (ff_hot) | >= 12 / <= 3 | schematic; `ctle_ac`, `runs/benches_quick.txt` |
| CTLE current a stage (mA) | 2.99 | 1.24 (ss_cold) | 6.74 (ff_hot) | budget 6 at tt | schematic; `ctle_ac` |
| Slicer: 20 mV to rail (ps) | 154 | 250 (ss_cold) | | <= 700 at ss | schematic; `slicer_regen` |
| DFE DAC step at the slicer input (mV) | 2.92 | 2.76 (ss_hot) | 3.10 (ff_hot) | 3 +-10 % | schematic; `lane` (`dac_step_mv`) |
| Sampling instant after the bench edge (ps) | 90 | 122 (ss_hot) | 70 (ff_hot) | | schematic; `lane` (`sample_delay_ps`) |
| Boost code chosen (one-tap PDA) | 7 | 6 (ss_hot) | 7 (ff) | | schematic; `lane` |

Not measured yet: residual offset after trim and its raw sigma (a helper's scratch run found 11.3 mV
sigma before trim from 12 mismatch samples at tt; not a bench figure), noise, the model's margins,
anything on an extracted layout.
