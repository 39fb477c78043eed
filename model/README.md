# anirx model

The model stands for the lane wherever a transistor run would be too long: training, the budgets and
the statistical eye. It takes every parameter from block simulations that the `model` bench
(`benches/lane.py --mode model`) runs at the same corner, and `plant.py` closes the logic's loops
around it in the logic bench. Two rules were added after the plan was written.

## The voltage budget's offset term

The model's own run has no mismatch, so a nominal slicer's trimmed offset is about 0 mV, and a budget
built from it would report a margin that a mismatched part does not have. The budget therefore
subtracts the specification's 12 mV, which the `slicer_trim` bench holds for every one of its 30
fixed-seed mismatch samples at tt.

## Decks on the real bus start at its steady state

The slicer bus is AC-coupled, and bus_couple's 300 kohm recharges it over about a microsecond. Clocked,
the twelve StrongARMs on it draw a different mean gate charge than at the operating point, so a deck
that starts from the operating point runs its whole length with the bus 18 to 30 mV from where a
running lane holds it (about 50 mV with the first cut's 2 pF coupling). Every deck of
`benches/lane.py` on the real bus therefore starts the bus where its clocked mean sits at rest. One
short run on an idle line (the `settle` deck, four clock cycles from rest) measures the shift, and
the full-swing, thresholds and lane decks start the bus at rest less the shift over 0.93, the
clocked mean's change for a change of the starting value. A deck whose mean lies more than 5 mV
from rest fails, and the model prints the largest shift as `bus_cm_shift_mv`.

## Eye height and width against the applied threshold

The eye is judged against the threshold the slicer actually applies, which is fixed while the previous
bit's residue moves with the sampling instant. Height is twice the smallest distance of any one or zero,
on its correct side, from the applied threshold (the +h1 slicer's threshold after a one, the -h1
slicer's after a zero) at the best sampling instant. Width is the continuous span of sampling
instants around it over which that distance stays positive. `benches/lane.py` measures the transistor
lane's eye this way, and `pda.py` and `stateye.py` must use the same definitions.

## The library

Every function computes in V and s. Results are small dataclasses whose `figures()` gives the
printed figures in mV, ps and UI. A symbol is +1 for a one and -1 for a zero, and a
`SymbolResponse` is the bus's response to one +1 symbol whose edge leaves the transmitter at t = 0.
Cursor k of a sampling instant t is h(t + k UI), and k = 1 is the cursor the DFE tap removes.

| file | computes |
|---|---|
| `channel.py` | the board route's RLGC model and S21, and the netlists the decks use (`benches/gen/`) |
| `vectfit.py` | vector fitting of a sampled response by poles and residues, for the channel's netlists |
| `plant.py` | the bit-level lane for the logic bench: each slicer's decision from the sampled bus, its in-lane threshold, offset and seeded noise, late decisions below the sensitivity; the codes the logic trained |
| `rate.py` | the bit rate, the UI and the phase clocks' period |
| `prbs.py` | `prbs7`, the transmitter's and the checker's x^7 + x^6 + 1 |
| `response.py` | `SymbolResponse`: the response at any time, its cursors at any instant |
| `ctle.py` | the mid-band symbol response from an AC sweep, the CTLE's pole-zero fit, the couplings' corners, their forward and inverse filters and the long tail, the AC screen's one-tap eye and the cal_short gain |
| `cursors.py` | the least-squares cursors of a transistor run of PRBS7 and the full-swing symbol response built on them |
| `slicer.py` | a DAC table's step, offset and INL, its bits' weights, the threshold from a ramp, the in-lane threshold table, the sensitivity and the arrival at d |
| `timing.py` | crossings and delays of waveforms, a flop's setup and hold and the mux latch's hold from their probes, capture slacks |
| `link.py` | the demux's words as one stream, aligned once to the bits sent and compared |
| `pda.py` | the one-tap eye by peak distortion, for PRBS7 and for random data |
| `eye.py` | the conditional eye of a waveform, and the model's bus for a bit sequence |
| `stateye.py` | error rate and vertical margin with noise and random jitter, and the bathtub plot |
| `budget.py` | the voltage, timing and hold budgets and the h1 error |

The full-swing transient covers some tens of nanoseconds, while the three AC couplings (two in the
CTLE, one onto the bus) decay over microseconds. `with_tail` undoes the couplings on the transient, using the
corners that `highpass_corners` fits to an AC sweep, and lets them run free out to 20 us. That sweep
must reach well below the corners (from 10 kHz, say), because a sweep in 12.5 MHz steps holds
nothing of them. The channel is still settling at the end of the window, by a fraction of a
millivolt, and we carry that on as one more exponential fitted to the window's last quarter. A
response that still rings there, with both signs, raises an error rather than being cut off.

`pda_eye` gives two figures. For PRBS7 the cursors are folded modulo 127 and the worst bit of the
periodic pattern is found exactly. For random data every cursor out to 20 us may set its bit against
the eye, so the couplings' wander can close that eye while PRBS7 shows it wide open.

`statistical_eye` convolves the cursors' two-point distributions and the noise as a product of
characteristic functions, with cursors equal to within 1 uV taken together. Jitter mixes the error
rates of neighbouring instants with Gaussian weights. The vertical margin is the distance from the
applied threshold to the 1e-12 contour, for the worst of the four pairs of previous and current bit
at the best offset.

## The channel in the decks

`channel.py` states the channel as equations: R, L, G and C per metre of a 50 ohm stripline, with
the skin effect's internal inductance and the capacitance that a constant loss tangent makes fall
with frequency, and an L-C-L connector at 30 % of the length. `s21` solves them exactly, and the
`channel` bench holds ngspice's pulse to an FFT of that S21.

The decks take the same channel from `benches/gen/channel16.sp` and `channel19.sp`, which
`python3 model/channel.py --write` generates (`make channel`). A leg is two uniform runs with the
connector between them, and each run is written by the method of characteristics. With the port
currents flowing into the run,

    V1 = Zc I1 + P (V2 + Zc I2)        V2 = Zc I2 + P (V1 + Zc I1)

where Zc is the characteristic impedance and P = exp(-gamma len) = exp(-s T) H(s). The delay T, at
6.30 ns/m, is a lossless T line a run in each direction. Zc (16 poles) and H (30 poles) are vector
fits, written as filter states, resistors and controlled sources. Both fits are held exactly at DC,
where they see a shunt leakage of 10 nS/m that stops Zc rising below about 10 Hz, so each leg's DC
series resistance is the line's (14.57 ohm for 16 dB, 17.27 ohm for 19 dB), and the tests check
every run's even- and odd-mode conductance from DC to 1 THz in ngspice. Every port presents Zc, so what
the transmitter, the pads and the connector reflect travels the runs as it would on the board.

| figure | 16 dB | 19 dB |
|---|---|---|
| SDD21 at 1.2 GHz, model and netlist | 16.20 dB | 19.20 dB |
| group delay at 1.2 GHz | 9.50 ns | 11.25 ns |
| held by the T lines | 9.18 ns | 10.88 ns |
| largest `early` | 8.18 ns | 9.88 ns |
| largest error of the netlist's S21, 1 kHz to 3 GHz | 2.4e-4 | 3.0e-4 |

At low frequency a run's series impedance comes from the small difference 1 - H, so H is fitted to
a relative error in 1 - H. The lane's AC sweeps from 1 kHz see the board coupling through it.

A deck spends its first 9 to 11 ns while the first bits cross the line, and the subcircuit's
parameter `early` (seconds, default 0) cuts that short. It takes that much delay from the T lines
towards the receiver, shared between the two runs in proportion to their delays, and adds it to the
T lines back. Every round trip keeps its time, so the transmitter end is unchanged and the receiver
end sees exactly the full line's waves, reflections included, `early` sooner. The transfer is the
full one times exp(j 2 pi f early) (`tests/test_channel.py`), and the bench must start the receiver's
clocks and stop the run `early` sooner too. ngspice refuses an `early` below 0 or above the table's
limit, at which the forward T lines keep 1 ns.

A line that is simply shorter would not do. Below about 20 MHz the line's loss is small and Zc
departs from 50 ohm (60 ohm at 10 MHz, 119 ohm at 1 MHz), so both ends reflect, and on a shorter
line those echoes return sooner. With 8 ns taken from both directions the transfer moved by 1.6 %
at 10 MHz and the full-swing deck's pads by up to 1.6 mV. With `early` = 8 ns the pads move by
0.2 mV and the bus by 0.1 mV rms, less than with 2 ns, because only the time grid moves them
(`runs/channel_timestep.txt`). The benches may take 8 ns on both channels.

The channel used to be an RLGC ladder of 360 to 430 L-C sections a leg. Under the trapezoidal rule
a lumped section's delay grows with the time step, and the lane's slicer bus moved 28 mV at its
edges between a 10 ps and a 20 ps step limit. A T line's delay does not change with the step, but
ngspice interpolates each line's history, and T lines between the ladder's loss blocks still moved
the pads of a deck of the channel alone by 1.3 mV with 40 blocks and by 1.9 mV with 72. With one T
line a run the pads move 0.4 mV (`runs/channel_timestep.txt`).
