# anirx datasheet

anirx is a 2.4 Gb/s NRZ receiver slice in IHP SG13G2 1.2 V CMOS. It takes a differential line from
the pads to a 32-bit parallel word, for the host link of an accelerator SoC over a long board route
(16 dB at the 1.2 GHz Nyquist frequency). The lane terminates the line, equalises it with a two-stage
CTLE and slices it with a quarter-rate loop-unrolled one-tap DFE clocked by four 600 MHz phases. The
decisions are demultiplexed to eight bits at 300 MHz. The logic takes them to 32-bit words, trains
the lane (slicer offset trim, then the DFE tap by sign-sign LMS on an error slicer), keeps tracking
the tap and checks PRBS7.

```
 pad_p/pad_n -> rx_term -> ctle_stage -> ctle_stage -> bus_couple --+-- slicer bus
                100R       Gm + TIA      Gm + TIA      AC, 0.7 vdd  |
 ck0..ck3 (600 MHz) -> clk_buf x4                                   |
                          |        +--------------------------------+
                          v        v
          slicer_pair[0..3]: +h1 and -h1 StrongARMs with their DACs and SR latches,
          a mux into a latch, select of phase k = decision of phase k-1;  err_slicer on phase 0
                          |
          retime, align, 1:2 demux (clk300 = ck3 / 2)
                          |  q[7:0], qe[1:0], clk300
                          v
          rx_logic: 8:32, PRBS7, trim and SS-LMS sequencer, APB3 registers
```

Every figure in this datasheet names its source and its run. The sources are:

- **model**, the lane's behavioural model, fitted to block simulations at the same corner in the same run;
- **schematic**, transistors of the kit with no layout;
- **schematic, extracted slicer pair**, a transistor run in which the slicer pair of every phase is
  the drawn block's extraction (Magic, capacitance only) and every other block is schematic;
- **extracted layout**, the drawn slicer pair alone;
- **channel model**, the project's RLGC channel and its ngspice netlist (a fitted network with its
  delay in T lines, holding the line's DC resistance, 14.57 ohm a leg for 16 dB);
- **RTL simulation**, the logic in Icarus closed around the model's bit-level plant;
- **routed logic**, the logic after the kit's OpenROAD flow.

signoff's own tables call every row of the lane's configuration "on the schematic", also where the
bench holds the drawn pair, so the source column below is the project's.

## Operating conditions

The lane runs from 1.2 V +-5 % (1.14 to 1.26 V) between -40 and 125 C. The five corners that
sign-off runs take the slow and fast devices at both temperature ends, each with the passives
corner that matches it:

{{corners}}

| condition | value |
|---|---|
| Data rate | 2.4 Gb/s NRZ, UI 416.7 ps |
| Clocks | four 600 MHz phases one UI apart, from the bench, and clk300 out. Each phase is a 600 MHz sine that drives its `ck` pin through two kit inverters and 20 fF of wire, and the sampling instant below is timed from the sine's rising mid-level crossing. |
| Reference | 50 uA into `iref` |
| Channel | the project's 16 dB stripline and connector, 200 fF a pad side at both ends, 100 nF board coupling |

## Pins

The lane (`circuits/lane.sp`):

{{pins_lane}}

The logic (`rtl/rx_logic.sv`) takes `q`, `qe` and `clk300` and drives the lane's codes and trim
controls:

{{pins_logic}}

## Registers

The registers are APB3, 32 bits wide at byte addresses, with no wait states. `pslverr` answers an
unmapped address, a write to a read-only register, a write to a parameter register while start is
pending, and a start that is refused. Codes are 7-bit two's complement. P marks the parameter
registers, which the start handshake carries to the word clock. The read-only registers read 0 after
reset until the first status snapshot arrives. The meaning of each field is given in the logic's
README (Registers).

{{registers}}

## Training sequence

The SoC writes the parameters, sets `line_idle` and writes start. Its transmitter may be sending
or in electrical idle, because the trim is made behind `cal_short`. The lane bench's row `live_trim`
trains once on an idle line and once with PRBS7 sent through TRIM and compares the nine trims. The
SoC clears `line_idle` once its transmitter sends. The sequencer runs through these states, whose
code is `STATUS[3:0]`:

{{states}}

Start is accepted in any state and begins again from WAIT_IDLE. With the reset values the lane
trained in 2,424 words (32 us at 75 MHz) at every corner, in the lane bench's training step of the
CI run of 7826ad1.

## Results

The figures below are from one sign-off run (`{{run}}`, recorded in `runs/ci_signoff_run.txt`). A
blank cell is a corner at which sign-off does not run that row. A value marked "not met" lies outside
its limit.

{{results_anirx}}

Rows that are not met, not measured or stretch:

{{open_anirx}}

The in-lane threshold row is the project's own. The plan holds every slicer's threshold, measured in
the lane with the bus driven by the CTLE and the slicers clocked, within 10 % of its DAC's value.
The thresholds deck holds each phase's slicers as the lane does, with phase 2's third StrongARM as
the error slicer's code-0 dummy. The row is met at four corners and not at ss_hot, where the DFE
codes sit near zero, so a measured code of +-5 is 13.8 mV and 1.4 mV is already 10 %. There phase 2
reads 2.4 to 2.9 mV below phase 0 at the same codes, and the model takes a table a phase. The
measured cause and the earlier attempts are in `runs/threshold_in_lane.txt`.

The flow rows come from the logic placed and routed by the kit's stock OpenROAD flow in this run.
With the same flow (`runs/flow_attempts.txt`, attempt 13, commit 2830661) it holds 12,865 standard
cells (200,856 um^2, fill excluded) in a core of 496,768 um^2, 40 % used, because the cells are spread
and padded by a site so that the router finishes clean. The flow took 34 CPU-minutes on one thread in
this run (`runs/ci_budget.txt`).

The voltage budget subtracts the specification's 12 mV for the trimmed offset, which the trim bench
holds for every one of its 30 mismatch samples. The random-data PDA eye is negative at every corner,
because the worst case over every cursor out to 20 us adds up the couplings' long tail. The
statistical eye gives random data's margin at 1e-12 instead.

Through the 19 dB channel the inner eye at tt is {{lane19_eye}} (mV / UI), from the `lane19` bench
of the same run.

### The lane at every corner

The sign-off rows judge the eye at the slow corners and the energy at tt. The lane bench measures
them at every corner, and these are its figures in the same run. The supply current is the energy
times 2.4 Gb/s over vdd. The front end fit is the model's pole-zero fit of pads and CTLE at the
chosen boost code.

{{lane_figures}}

### Faults

Each fault is a slip a designer could make, planted by sign-off in a copy of the project. Every one
must be caught by the row named.

{{faults}}

### Crossed corners

The crossed corners (slow devices cold and fast devices hot at their supply ends, each against the
other passives corner) run outside CI with `make crossed`, recorded in `runs/crossed.txt` (commit
d53d41d, schematic). Every block's row holds there, and the model's rows hold at three of the four.
At fast devices, -40 C and 1.26 V with high-R, high-C passives the lane does not train, because the
level of a one after a zero lies above the error slicer's range.

## Layout

The slicer pair of one phase is the project's one drawn block (`layout/slicer_pair.py`), 84.8 x
148.2 um as drawn. It holds the +h1 and -h1 StrongARMs with their SR latches, both threshold DACs
and the mux. Its own
configuration requires DRC and LVS and judges its resolve time on its extraction. These figures are
from the same run:

{{layout}}

{{results_slicer_pair}}

## Tracking in DONE

In DONE the sequencer keeps adapting both levels at the track step and moves h1 one DFE step at a
time. In the logic bench's drift case (RTL simulation on the tt plant), the plant's h1 moves by
12 mV after DONE, and the lane is still in DONE 2,000 words later with h1 within one step of the new
value.

[[requires runs/drift.txt]]
`make drift` trains the logic on the model at tt and then runs the transistor lane at ss_hot and
ff_cold with those codes held, as if the die heated or cooled after calibration with tracking stopped
(`runs/drift.txt`, commit 621f569, schematic with the extracted slicer pair). Both lanes carried 254
bits without an error. At ff_cold the logic itself would find h1 two codes larger than at tt, and the
held codes leave the inner eye where training at ff_cold puts it (293 mV against 291 mV). At ss_hot the
CTLE's boost is lower, the logic finds h1 at -3 codes against -12 at tt, and the held codes cost 12 mV
of the inner eye (233 mV against 245 mV in the CI run of 7826ad1). Tracking in DONE is therefore needed
for the eye at the hot slow corner, though not for the link to carry data there.

## Plots

| plot | what it shows | made by |
|---|---|---|
| `doc/plots/channel_loss.png` | SDD21 of the 16 dB and 19 dB channels, model and ngspice netlist (channel model) | `make plots` (`model/channel.py --plot`), commit 8c2b059 |
| `doc/plots/eye_tt.png` | the lane's bus less the applied threshold, after a one and after a zero, at tt (schematic, extracted slicer pair) | copied from `build/signoff/anirx/spec/lane/tt/eye.png` of the run `{{run}}` by `doc/make_datasheet.py --take` |
| `doc/plots/eye_ss_cold.png` | the same at ss_cold (schematic, extracted slicer pair) | copied from `build/signoff/anirx/spec/lane/ss_cold/eye.png` of the same run |
| `doc/plots/bathtub_ss_cold.png` | the model's statistical eye at ss_cold, random data, 1 mV rms noise and 3 ps rms RJ (model) | copied from `build/signoff/anirx/spec/model/ss_cold/bathtub.png` of the same run |
| `doc/plots/training_trace.png` | the logic's codes and levels from reset to DONE (RTL simulation on the plant of `tests/cases/plant_tt.json`) | `benches/logic/run.py --plot`, commit 8cf2817 |
| `doc/plots/slicer_pair_layout.png` | the slicer pair's layout (extracted layout) | `make layout-png`, commit e1c79d6 |

## Not measured

Noise is not simulated in transient, because ngspice's devices are silent there. The model's 1 mV
rms is an assumption. No low error rate is measured on transistors: 254 bits a corner show none, and
the model's rates are estimates. Every block but the slicer pair is schematic. The model's slicer
tables (thresholds, aperture, sensitivity, clock pins) are measured on the slicer pair's extraction,
with each static DAC replaced by the Thevenin divider of its code (doc/failures.md, slicer pair note 15).
