# Design failures

These are the failures met while designing, each with its cause and fix. Figures name the run that
showed them. A "scratch" run is a plain ngspice deck outside the committed benches.

## Channel (`model/channel.py`, generated netlists)

1. **A loss model with frequency-independent L and C could not be fitted.** R = Rdc + Rs sqrt(f) and
   G = w C tan(d) with constant L and C are not causal, and the branch fits missed the reactance by 4
   to 20 %. The model now has the skin effect's internal inductance Rs sqrt(f) / w and a
   capacitance falling as (f / 1.2 GHz)^(-2 d / pi), which a constant tan(d) requires. At 1.2 GHz
   the model equals the stated equations.
2. **A plain L-C ladder needed about 1,000 sections a leg.** The pulse error grows with the square of
   the section delay (2.6 % at 20 ps sections). Adjacent section inductors are now coupled with
   k = 0.1 and L / 1.2 a section, which cancels the second-order phase error.
3. **Fixed, evenly spaced branch corners left ripple** of +-2 % in attenuation and up to 0.3 dB at
   1.2 GHz. The corner frequencies are now fitted too (variable-projection least squares), and the
   ripple is +-0.5 % in band.
4. **Equally spaced loss blocks reflected in step**, which made a Bragg notch of about 4 dB at
   2.1 GHz. Each block's reactance at that frequency is now spread over its cell's sections. The notch
   fell to 0.3 dB and the pulse error from 0.72 % to 0.26 %.
5. **The 19 dB ladder's transient doubled the bench time** (75 s). The 19 dB ladder now runs as an AC
   circuit of its own inside the deck, and the bench takes 20 s.
6. **ngspice's inductor check flooded the log** with a 380 kB listing of each coupled set. The
   generated ladders set `.options indverbosity=1`.
7. **The FFT window wrapped.** A 33 ns window let the pulse tail wrap round as a 0.26 % offset. The
   bench's post script now uses a 262 ns window.
8. **The committed ladders no longer matched their generator on another machine.** The ladder fit
   (scipy's least squares) is repeatable on one machine, but its sixth digit follows the CPU's
   floating-point paths, so the test that compares the committed ladders with a fresh generation
   failed on the machine that now runs CI. The ladders were regenerated there (`make channel`), and
   the channel bench gives the same figures (16.29 dB, 19.30 dB, pulse error 0.26 %). The next machine
   differed again in the same digit. The test now compares the committed ladders with a fresh
   generation token by token, with numbers within 1 % (two machines' fits differed by up to 0.25 % an
   element), and the channel bench holds the ladder's loss and pulse to the model.
9. **The ladder's delay followed the time step.** Under the trapezoidal rule each L-C section is a
   little late, and more so with a longer step. The lane's slicer bus moved 28 mV at its edges, and
   the pads 12 mV, between a 10 ps and a 20 ps step limit. T lines in place of the ladder's L-C runs,
   between its loss blocks, held the delay, but ngspice interpolates every T line's history, and the
   pads still moved 1.3 mV with 40 lines in a row and 1.9 mV with 72 (scratch decks of the channel
   alone). Each run of the line is now written by the method of characteristics, with one T line
   for its delay and vector fits of its characteristic impedance and propagation function. The
   pads move 0.4 mV (`runs/channel_timestep.txt`).
10. **The first fitted netlist made Newton run to its iteration limit.** Its characteristic
   impedance was a chain of R-C sections, and the chain's largest capacitors (0.3 uF) sat beside a
   controlled source's branch current. Their companion conductance at a 10 ps step (6e4 S) left
   rounding noise of about 1e-11 A in that current, above ngspice's 1 pA abstol. A deck of the
   channel alone took 5.6 iterations a time point with 77 rejected steps, where the ladder took 2
   and none, and the front-end deck took 36 % more iterations than with the ladder. The constant
   part of the impedance is now a resistor, and the rest a source driven by filter states from the
   voltage across it, so no source current passes a large conductance. The channel alone takes 2
   iterations a time point again.
11. **A plain shorter line moved the waves at the receiver.** The first `early` took its delay from
   the T lines, which carry the waves both ways. Below about 20 MHz Zc departs from 50 ohm (60 ohm
   at 10 MHz) while the line's loss is small, so its ends reflect, and on the shorter line those
   echoes came back sooner. A scratch deck of the channel alone between 50 ohm ends moved the far
   end by 0.65 mV with 2 ns taken and by 1.7 mV with 8 ns, and in the full-swing deck 8 ns moved the
   pads by 1.6 mV. Each run now has a T line for each direction, and `early` moves delay from the
   forward one to the backward one, so every round trip keeps its time. The same deck then moves
   the pads by 0.2 mV, as a changed time grid alone does (`runs/channel_timestep.txt`).
12. **The fitted network missed the line's DC resistance and made energy near 45 Hz.** The fits of
   Zc and H started at 100 Hz, and below it each went its own way. A leg of channel16 had 10.2 ohm
   in series at DC (ngspice operating point) against the line's 14.6 ohm, so S21 at DC was 0.908
   against 0.873, and the real part of a run's even-mode admittance fell to -1.1e-10 S at 47 Hz
   (-2.6e-11 S in channel19). The true line's real part there is its dielectric loss, 2 % of the
   susceptance, so a small error in phase below the band turns it negative. The test of |H| < 1 and
   Re Zc > 0 could not see either, and the board's 100 nF coupling hid both from the lane. The fits
   now run from 0.1 Hz and see a leakage of 10 nS/m, which stops Zc rising below about 10 Hz, and
   both hold their exact DC values. The netlists carry ten digits, because 1 - H(0) is about 1e-4
   and six digits left the DC resistance 1.7 % off. Each leg now reads the line's resistance within
   2e-6, and the tests hold every run's mode conductances at or above zero from DC to 1 THz
   (`runs/channel_dc.txt`).

## Front end (`rx_term`, `ctle_stage`, `bus_couple`)

1. **Switched-capacitor branch midpoints floated to a rail.** At the operating point the midpoints of
   the cap-switch-cap branches sat at 1.10 V (NMOS bank) and 0.06 V (PMOS bank), so the switches
   never turned on and code 6 gave 0.9 dB a stage. Two MIMs in series for the fixed cap also made a
   singular matrix. Each midpoint now has a 100 kohm rhigh bleed to its source node, and the fixed
   cap is a single MIM.
2. **The replica source resistor was about 5 x too small** (1 kohm for 5 kohm). The pair sources sat
   at 0.10 V and the tails lost headroom. It is now a 5 kohm rppd.
3. **The first cut's gain was far too high.** The plateau was +7.4 dB at code 0, with an estimated
   main cursor of 720 mV, beyond the +-300 mV linear range. Narrower input pairs with twice the
   degeneration brought the plateau to -8.6 dB at code 7.
4. **The TIA was weak at ss_cold.** The 24/48 um inverter lost 4.3 dB of plateau gain from tt to
   ss_cold. At 40/80 um it loses 1.8 dB, at 3.0 mA a stage at tt against 2.2 mA.
5. **The coupling corner was too near 1 MHz.** 600 fF with 400 kohm gave an estimated 0.98 MHz at bcs.
   With 1 pF and 600 kohm the two-stage CTLE's corner is 0.21 to 0.63 MHz (ctle_ac, five corners).
6. **Bench slips.** A measure reused the name of the code-3 gain vector, and the operating-point
   current was gone by the time the AC run printed it. The measure was renamed and the current is
   printed after the op.
7. **`cal_short` left the line at the CTLE input.** It was a transmission gate (NMOS 4 um, PMOS
   8 um) across the pads. At their 0.6 V common mode it is about 1 kohm beside the 100 ohm
   termination, so the bus kept 0.90 (ff_hot) to 0.99 (ss_cold) of the line with `cal_short`
   asserted (lane bench, schematic, commit 1c4e6d0). With PRBS7 sent through TRIM the trim followed
   the live eye, and training ended in FAIL `line not quiet`, slicer 0, at all five corners, where
   an idle line trained to DONE (`runs/live_trim.txt`). A gate at the pads small enough against
   100 ohm would be millimetres wide: mid-rail, a kit transmission gate is about 74 kohm um at
   ss_cold. The fix works behind the first stage's coupling capacitors, where each gate sits near a
   rail and a switch has full drive: series switches open each gate from its capacitor, and a
   switch shorts the two gates of each pair. 0.061 to 0.078 % of the line then reaches the bus, the
   trims with PRBS7 sent lie within one code of the idle-line trims at every corner (row
   `live_trim`), and the series switches cost about 4 % of h0 (the inner eye 8 to 14 mV at ss_hot
   and ss_cold, lane bench at commit e07976e).

## Clocking and demux (`clk_buf`, `demux`)

1. **The first clk_buf was too slow.** 1/2 um then 3/6 um gave 101 to 143 ps edges at 120 fF (limit
   60 ps), because the kit's lv devices drive about a third of what was assumed. With 6/14 then
   16/36 um the edges are at most 36 ps at ss (scratch).
2. **The divider's start phase changed with the corner.** With full static keepers and all clocks
   low, the operating point put clk300 high at tt, ss_cold and ff_cold but low at ss_hot and ff_hot.
   The latch is bistable, and leakage and Newton's path chose its point, so word pairing would differ
   by corner. The divider now has pull-up-only keepers, which give one operating point, the same at
   every corner, with no `.ic`.
3. **The demux clock input buffer was slow.** 111 ps from pin to internal clock and 53 ps between the
   true and inverted clocks left both transmission gates partly open (setup 145 ps). At 1.2/2.4 and
   2.4/4.8 um these are 80 ps and 35 ps, and setup is 128 ps at tt.
4. **The first demux bench saved every node** (620 MB, over 10 minutes). It now saves the probed nodes
   only, with a 5 ps step and 136 bits. The flop characterisation uses `method=gear`, because it
   stopped with "timestep too small" under the default method.
5. **The whole lane's operating point failed at ss_cold without a shunt on every node.** With the
   clocks stopped, a 0 on the divider's slave node is held by about 1 pA of leakage only, and Newton
   steps through that state stalled gmin and source stepping alike (the log blamed the CTLE's
   feedback resistor and `iref`). A 10 Gohm resistor on that node alone was enough. The lane bench's
   `.option rshunt=1e10` held the 0 instead, so clk300 started low at tt, ss_cold and ff_cold and
   high at the hot corners. A NAND of the four ckn now presets the slave's keeper while every phase
   is low. The lane's operating point converges without the shunt at the five corners and the four
   crossed ones, and clk300 starts high at all of them. With the shunt still in the bench, only the
   demux's margins move, the divider's hold by 2.3 ps at most (`runs/rshunt.txt`). The old bench
   still needed the shunt for three of its own parts (same record): a reference current into decks
   with no bias circuit, the threshold servo's selector nodes and the servo's start. The decks of
   `benches/decks/` carry no reference where no `lane_bias` is, and the servo's offsets are linear
   controlled sources from nodes of their own, so no deck sets `rshunt`.

## Lane bench (`benches/lane.py`, levels)

1. **Behavioural stand-ins stalled the transient.** The lane was first closed on ideal blocks
   (`benches/behavioural`). The front-end decks ran (AC, pulse), but the first DAC deck with ideal
   switches and ternary B-sources did not finish in 25 minutes, because the step collapsed at each
   switching instant. The transistor blocks were ready by then, so the stand-ins closed only the front
   end. Their sampler and latch were given a bleed resistor, because their hold nodes floated at DC and
   made a singular matrix. The stall was recorded, not mended, and the stand-ins were later removed
   because no bench used them.
2. **The pulse and AC decks carried the whole lane and took 230 s for the AC alone** at tt. Every
   boost code re-solved the operating point of about 1,300 transistors, mostly static DACs and demux
   flops that put no load on the bus. A level `lane_front` (pads to bus) and a bus load of the twelve
   StrongARMs in reset brought this to 24 s for the AC and 59 s for the pulse at tt.
3. **The threshold ramp took 324 s** for one slicer pair over 240 clock cycles at a 5 ps step limit.
   The ramp is now slow only near each threshold and quick between them, with a 20 ps step limit where
   only decisions are read.
4. **The first transistor lane at tt made 26 errors with a 19 mV inner eye**, while the plain opening
   of each conditional eye was 218 mV (`signoff sim signoff/anirx.toml lane --corner tt`, first run).
   The bus carried a +85 mV differential offset. The transmitter rested at its first bit's level at
   the operating point, so the coupling capacitors charged to that level, and its step into the
   balanced PRBS decays only with their microsecond constants, long after the 125 ns run. The bench
   transmitter now rests at its mid level before the first bit, as on a link that has run for a while
   (`start_mid` in `benches/lane.py`).
5. **The front-end pulse deck overstates the cursors.** The same run's bus gave h0 about 145 mV and
   h1 about -35 mV against 172 mV and -47 mV from the pulse deck, whose twelve StrongARMs sit in reset
   while in the lane they evaluate and kick the bus. The +-h1 codes set from the pulse deck are then
   about 12 mV off. This stayed open. The logic's adaptation on the model finds h1 from decisions, and
   the model must take the bus with its slicers clocked.
6. **The lane deck takes about half an hour of one core at tt** (about 1,700 transistors for 125 ns).
   The twelve static DACs and the demux's 24 flops are two thirds of them. The three dummy error
   slicers now share one DAC, which saves about 110 transistors, because a DAC puts no load on the
   clock.

## Slicer path (`strongarm`, `sr_latch`, `slicer_dac`, `dfe_mux`, `lane_bias`)

1. **The DAC step was +7.7 % at tt.** Switches gated at vdd put the unit sinks' drains 0.35 V above
   the bias diode's, and weak-inversion sinks move about 3 % per 100 mV. The switches are now the
   sinks' cascodes, gated from a local rail.
2. **The step drifted +-3 % over corners.** That rail was first fed from an rhigh resistor, whose
   current moved 3.5 x against the unit current. The stack's current is now itself 4 units, through a
   PMOS mirror.
3. **The reference was 2 to 5 % off at ff (step +13.6 % at ff_hot).** The one-stage OTA in
   `lane_bias` had a loop gain of about 15, and its output pushed the input pair into triode. It was
   replaced by a two-stage OTA with Miller compensation.
4. **Hysteresis was over 20 mV.** A NAND latch straight on the StrongARM outputs loads the two sides
   differently by its stored state, and the slicer repeated a one for a -20 mV input. Input inverters
   now drive a NOR latch.
5. **dfe_mux stuck at mid-rail.** The AOI22's PMOS network was miswired. It became a
   transmission-gate mux.
6. **ck to d was 810 ps at ss_cold** against 833 ps (AOI22 and a two-inverter latch output). A
   transmission-gate mux, a clocked inverter and one output inverter gave 677 ps at ss_cold (scratch),
   still above the 500 ps aim.
7. **The raw offset sigma was 13.5 mV** from 6 samples a device group (PMOS latch and precharge about
   10 mV, NMOS latch about 7, inputs about 5). With inputs at 12u and latch pairs at 4u it is 11.3 mV
   from 12 samples at tt (scratch), at the same speed. It remains open against the aim of a few mV,
   and the 7-bit trim covers it.
8. **The step was +9.8 % at ff_hot**, at the edge of +-10 %, from kickback gain with the larger pairs.
   R_ref went from 15.6 to 16.1 kohm, which centres the spread at -6.3 % / +6.8 % (scratch ramps, five
   corners).

9. **Inputs under about 7 mV reached the retimer wrong at ss_cold.** For a small input both StrongARM
   outputs first fall together to about vdd/2 before the winner goes on to the rail. The SR latch's
   input inverters tripped near vdd/2, so both sides set and the latch kept whichever came first, and
   `d` settled 844 ps after the bench edge at 5 mV. The inverters now trip low (NMOS 1.6 um against
   PMOS 1.2 um), and the dfe_mux takes the latch's q_n into a tristate inverter that drives `d`
   itself. At +-3 mV, for both polarities and both slicers, `d` settles 67 ps before the retimer's
   setup at ss_cold and 142 ps at ss_hot (`slicer_path`).
   Three other changes were tried on the way. Lowering the trip with a 0.4 um PMOS made `s` rise so
   slowly that `d` came a cycle late. Direct PMOS pull-ups from the StrongARM outputs into the latch
   loaded them by the stored state, which brought the hysteresis back. A stronger StrongARM PMOS
   latch pair (8 um) cost 47 ps. The SR inputs cannot trip much below 0.5 V at ss_cold, where the NMOS
   threshold is high.
10. **The in-lane threshold lay 41 to 49 % above the DAC's value at tt.** Three attempts were made.
    - Kickback dummies on the StrongARM inputs (source and drain on ck) of 12, 20 and then 17 um put
      the threshold within 0.96 to 1.06 x of the DAC over the corners. They did so only in decks that
      started the bus away from its steady state (note 11). With the bus settled the gain was 1.10 at
      tt with or without them, and they took 13 % of h0 through the bus's load and four times the
      clock pin. They were removed.
    - Threshold MIMs four times larger (30 x 30 um a side) held the threshold nodes stiller. The worst
      threshold was 8.2 % from its DAC at tt against 12.3 %.
    - The threshold DACs' common mode was set 15 mV lower (0.6875 vdd), where the bus sits while the
      StrongARMs evaluate. This gave 2.8 % at tt and was kept. With bus_couple at 4 pF the worst slicer
      lies 1.9 to 6.8 % from its DAC at four corners, but 6.1 to 10.2 % at ss_cold over three runs,
      where the DFE table's gain is 1.05 to 1.07, because a fixed shift does not follow the bus's dip
      over corners. The row stays open at ss_cold.
11. **Decks started the slicer bus away from its steady state.** Clocked, the twelve StrongARMs draw a
    different mean gate charge than at the operating point, and bus_couple's 300 kohm recharges the
    difference over about a microsecond. Every deck on the real bus ran about 50 mV (2 pF coupling)
    from where a running lane holds the bus, which inflated the threshold error and flattered the
    dummies. Each such deck now starts the bus where short runs of the deck itself show its clocked
    mean at rest, with bus_couple's bias node held at rest, and fails when its mean lies more than
    5 mV off. Holding the bus alone moved the bias node by about 17 mV, which drifted back within the
    deck.
12. **A phase's load grew fourfold with the dummies** (StrongARM clock pin 20 to 80 fF at tt), and the
    first clk_buf gave 66 ps edges at ss_hot. It was resized, then returned to its first sizing when
    the dummies went.
13. **bus_couple lost 1.4 dB**, not the 0.6 dB planned, because the bus carries twelve StrongARMs, not
    nine, about 350 fF a side with its wire. 4 pF coupling capacitors bring the loss to 0.7 dB.

## Slicer trim bench (`benches/slicer_trim.py`)

1. **The first decision of every transient was off by more than 0.6 mV.** Started in reset, the
   StrongARM's tail node settled higher during the long operating-point reset than in any later
   reset half-period. Every transient now starts at an operating point with ck high, so its first
   decision follows a normal reset half-period.
2. **Thresholds moved with the time step.** At ngspice's default reltol of 1e-3 a threshold moved by
   up to 1.7 mV between 50 and 20 ps steps. With reltol 5e-4 it is within 0.4 mV of a run at 1e-4.
3. **The transient stalled in slow regenerations** (timestep too small) under the trapezoidal rule,
   and Gear integration put the threshold 1.3 mV off. The bench uses the trapezoidal rule with
   xmu = 0.45, and `noopiter` because the direct Newton attempt never converged on this deck. With the
   mended slicer path one mismatch sample stalled again at 0.45, and xmu = 0.40 ran all 30.
4. **Mismatch sample 28 failed on the bench's own window.** The ramp that measures a trimmed threshold
   started too close to the code found, so a DAC's major-carry step (13.2 mV for the error slicer)
   left the threshold outside it. The ramp now reaches 3 mV past the largest DAC step under the codes
   found. The sample was run again and met (`runs/slicer_trim_tt.txt`).
5. **A 100 ps time-step limit flipped a search decision.** Raised from 50 ps to save time points, it
   made mismatch sample 1's -h1 slicer decide a one at code +5, where a run at reltol 1e-4 and 20 ps
   decides a zero, so the search ended a code higher. The decision lay within about 1 mV of its
   threshold, and the longer steps moved it that far. The limit stays 50 ps, because 100 ps saved
   only 2 % of the iterations.
6. **The ramp read thresholds later than the search decided them.** It started 3 mV under zero in
   1 mV steps, so a threshold was crossed 3 to 12 cycles into the ramp, while every search decision
   follows a single reset. Thresholds rise along a ramp (0.06 mV a cycle for sample 1's +h1 slicer),
   and the error slicer's also follows its last few decisions (sample 23's decided a zero at +3 mV
   after a one at +1 mV), so its threshold read 2.4 mV apart in the two ramps. Sample 9's error
   slicer read 8.5 mV at a code whose DAC step is 5.9 mV, outside the bracket its own search had
   found. The ramp now starts 1 mV under zero in 2 mV steps, so thresholds are crossed within the
   first cycles, and places each one between the two cycles around it by their regeneration times.
7. **Interpolating the ramp at one instant failed on sample 13.** The first refinement took both
   cycles' StrongARM differentials at the latest instant where both lay within 0.3 V. The -h1
   slicer's cycle under its threshold leaned towards a one for 150 ps before the latch pairs turned
   it, and by then the other cycle was past 0.3 V. The bench now times each cycle's regeneration
   through 50 and 400 mV and takes the ratio of their starting imbalances from the difference.
8. **A window 1 mV past the largest DAC step failed sample 25.** Its error slicer still decided a
   zero at the top of the window, 1 mV past its 5.95 mV step. The ramp's thresholds lie up to 2 mV
   above the bracket the search finds (sample 26, 10.2 mV against an 8.2 mV step). The window is
   laid out 3 mV past the step again, and the ramp ends at the first cycle where all three slicers
   decide a one.
9. **A 200 ps time-step limit moved a threshold by 1.4 mV** (sample 2's error slicer) and saved only
   3 % of the iterations. As after item 5, the limit stays 50 ps.
10. **Source stepping settled a latch in the other state.** In the settling run it converged in 111
    to 168 iterations, where gmin stepping takes 165 to 338, but on samples 3 and 4 the error
    slicer's and the -h1 slicer's latches came out at the other rail. The settling run keeps gmin
    stepping, and the trim run now fails a sample whose operating point falls back to either.
11. **Ending a search step at its formed decisions cost more than it saved.** Stops on the StrongARM
    outputs, latches and d ended each step 555 to 633 ps after the clock edge instead of at the
    783 ps read, ten time points earlier, but sample 1's search took 2729 Newton iterations instead
    of 2499. The latches settle late, so the read leaves little to cut, and the bench reads at 783 ps.

12. **A ramp of two cycles failed the bench's own window.** With `cal_short` moved to the first CTLE
    stage's gates the thresholds shifted by a fraction of a millivolt, and at tt mismatch samples 13
    and 19 all three trimmed thresholds lay within the ramp's first step (-1 to +1 mV). The ramp
    ended at its second cycle, and the window check, which the interpolation needs, rejected two
    cycles. The ramp now runs at least three.

## Model library (`model/`)

1. **The long tail took a step at the window's end.** A response that did not start from rest carried
   its initial offset into the tail. The tail is now built only from a response that starts from
   rest, and that is checked.
2. **The statistical eye had a false error-rate floor near 1e-14.** The distribution is now taken
   straight from the characteristic function, with the phases reduced in integers and log|cos| by
   log1p. The floor is below 1e-17, and the bathtub marks rates under 1e-15 as not resolved.
3. **The best sampling instant jumped along a flat top.** The middle of a flat top is now taken.
4. **The CTLE's pole-zero fit wandered** to poles far outside the band on some codes. The fit is now
   bounded and fails on a poor fit rather than printing it.
5. **The coupling's high-pass fit was off by the channel's delay.** The fit now takes that delay.

## Logic (`rtl/`, `benches/logic/`)

1. **The level search split into two clusters.** With an h2 of -31 mV at tt, a one after a one lands
   on two levels, and sign-sign LMS has no gradient between them. The pattern filter now also needs a
   zero two bits back. A zero four bits back keeps the error slicer's own late decision from biasing
   one level only.
2. **DONE could hold with no input**, because the DFE's own feedback then holds the decisions at all
   ones or all zeros and the levels stop moving. A tracking period with fewer than `track_min_hits`
   pattern samples is now a loss of signal.
3. **Icarus 12 re-ran function calls inside `always_comb` without end.** The calls were moved out of
   the `always_comb` blocks, and the sequencer fault's patch follows the moved lines.
4. **The cocotb simulator's Python did not find the plant model.** The run script hands its own module
   path to the simulator as PYTHONPATH, and a missing simulator or cocotb is a bench error.

## Model and lane bench (`benches/lane.py`)

1. **The lane deck took about 20 minutes of one core at tt.** Piecewise-linear stimuli put a
   breakpoint at every bit, and the sparse solver was ngspice's default. Stimuli written as smooth
   functions without breakpoints took 39 % off the time, and KLU on every deck took 14 % more. The
   deck now takes 636 to 711 s at tt.
2. **The in-lane threshold servo missed its threshold at ff_hot and ss_cold.** At ff_hot the context
   slicers, held on one side, shifted the bus's differential by 38 mV through bus_couple's 300 kohm,
   beyond the servo's first step. At ss_cold the servo's window opened 140 ps after the slicer's clock,
   before a decision near the threshold had formed. The servo now has a wider first step and 15
   cycles, and its window and the decision read are timed from clk_buf's edge.
3. **A longer time-step limit in the lane deck would have moved the sampling instant.** The same tt
   deck at a 30 ps and a 40 ps limit, against the bench's 20 ps, took 514 and 507 s of CPU with the
   machine loaded. The bus arrived 12 and 21 ps later, though, and differed by 8 and 12 mV rms after
   that shift, because the channel's LC ladder delays a step by a time that depends on the integration
   step. The instant that places the lane's clocks comes from decks at 20 ps, so the limit stays 20 ps
   in every deck (scratch runs of `lane.sp` from the CI of 7826ad1). The line is now written with its
   delay in `T` lines (channel notes 9 and 10), and its waveform no longer follows the step.
4. **Each DAC operating point took half a second.** Newton does not converge from the start or from
   the previous code, because the code inverters' outputs on vc stall it, so every point falls back
   to gmin stepping or the transient operating point (about 450 iterations), and a DC sweep of the
   codes is no quicker. The DAC deck now solves fourteen codes and builds every code from the bits'
   weights, which is exact for unit sinks steered into a resistive node and is checked to a tenth of
   a step on the codes that are not single bits (`step_dac`).
5. **The thresholds deck with the drawn pair stopped on a time step** (slicer pair layout note 14).
   Its offsets were behavioural sources in series with the slicer inputs, written as a product of a
   segment selector and the servo's node. They are now linear controlled sources driven from a node
   of their own. The deck then runs to its end at tt on the drawn pair with its own DACs, with the
   servo window in evaluation (1.2 to 1.9 UI) or in reset (2.8 to 3.8 UI), scratch runs recorded in
   `runs/model_steps_tt.txt`.
6. **A servo window from 2.2 UI biased the other measured phase by about a millivolt.** The input
   step of phase 0's servo kicks the bus through its slicers' gates while phase 2's slicers, sampled
   0.1 UI after their edge, are still regenerating. The worst threshold came out at 10 to 12 % at tt
   against 5 %. The window now opens at 2.8 UI, after that decision has formed.
7. **Measuring every slicer at once on inputs of its own raised every in-lane gain to about 1.2.**
   Each slicer's kick on the bus is set by the input it sees, so slicers on one phase at different
   offsets kick each other's samples by amounts that do not occur in the lane, where they share the
   bus. A measured phase's slicers share one input again, in three segments.
8. **An aperture read through the DACs came out at 40 ps against 27 ps.** With the pair's slicers
   at +-c the threshold pair weighs a static voltage while the input's weight follows the sampling
   function, so the flips are not the 20 % and 80 % points. The offsets are on the inputs, one slicer
   pair an input.
9. **The logic's training ran for minutes on a loaded machine.** numpy's BLAS threads in the plant
   model spun against the other runs. Every bench process now runs numpy on one thread.
10. **`wrdata ... all` wrote the names without v() and repeated the time column.** The demux deck
    lists its probes, and the bench checks that every flop's nets are in its file.
11. **The cheaper decks left CI over its budget** (`runs/ci_budget.txt`). The model steps fell by
    62 % on one core but the lane deck by 5 % (`runs/lane_deck_same_core.txt`), because the deck's
    cost is the devices' evaluation at each Newton iteration. No idle stretch, a shorter preamble and
    trailer and the dummies' shared DAC cut iterations, not devices. The flow's detailed routing on
    one thread and the DAC fault's five model runs, which signoff runs one at a time, are the longest
    serial parts of the wall time. Not fixed, and open in `signoff/pending`.
12. **Cheaper slicer decks moved the figures they quantise or servo.** A 40 ps step limit in place
    of 20 ps took a quarter of the aperture deck's iterations, but its aperture moved by one 4 ps
    grid step (20 to 24 ps) at tt. In the probes deck the dfe_mux latch's hold moved from -161 to
    -191 ps. In the thresholds deck 12 % of the iterations went, and the error slicer's offset moved
    by 2.7 mV and the worst threshold from 5.5 to 6.3 %. In the settle deck the bus's start moved by
    0.2 mV, and that alone moved the error slicer's offset by 1.8 mV and its code by one. Sweeping
    each aperture pair only about its own point, 12 cycles in place of 20, gave every figure at tt
    unchanged, but the instant moved from 372.6 to 368.6 ps at ss_hot and from 227.6 to 219.6 ps at
    ff_cold. A decision a grid step from the flip follows the sweep's earlier cycles, so a shorter
    sweep reads another step. The AC sweep's grid cannot be coarser either. At 25 MHz the screened
    eyes moved by 3.5 to 17 mV, and codes 6 and 7 lie 0.3 mV apart at tt. All of these were undone.
    The decks now only stop after their last read, and the operating points skip Newton's direct
    attempt (`runs/model_steps_tt.txt`).
13. **A reused deck run brought another bench's log with it.** The first version of the reuse in
    `benches/spice.py` stored every file of the run folder that changed between the start of the
    ngspice run and the end of the step. That included `bench.log`, which the driver writes after the
    run, and the lane at tt then took the model bench's log over its own open file. The outputs are
    now the files that changed while ngspice ran, less the folder's own logs (`bench.log`,
    `command.log`), and a test holds it.
14. **Looser simulator tolerances on the lane deck moved the bus beyond 2 mV at ff_cold.** With the
    channel's delay in T lines, trtol 10 or reltol 2e-3 took 4 to 15 % of the deck's iterations, but
    the bus at a clock edge moved by up to 2.7 mV at ff_cold, and a 30 ps step limit stopped the tt
    deck at the bias input (`runs/lane_deck_options.txt`). The deck keeps ngspice's defaults.
15. **Which bench paid for a deck depended on the run order.** The reuse of note 13 let the model
    bench take the lane's decks at the same corner whenever the lane had run first, so the model bench
    met its CPU line at three corners only through the lane's runs (732 CPU s in all, 947 without),
    and a bench's cost changed with signoff's queue. The store under `build/spice_runs` was removed:
    every deck runs in its own bench's folder from nothing, and `tests/test_spice_run.py` holds that
    a second run with identical inputs runs ngspice again and leaves nothing outside its folder.

16. **The thresholds deck with four segments stopped on a time step, its servo node at hundreds
    of volts.** Each segment's servo was a 1 pF node entered in the offset as selector times node.
    After its segment the selector fell to about 1e-16 and nothing else held the node but its
    1 Gohm, and its voltage ran to -70 to +700 V between time points (sv20, tt, 6 and 8 decisions a
    segment alike), until the step fell to 2.5e-23 s. At the operating point its capacitor is open,
    so the solver probably took the node's pivot in the selector's row and kept it there. Each
    measured phase now has one servo node, entered in the offset as it is, set to each segment's DAC
    value by a 0.02 S pull in the reset before the segment. Slicer pair layout note 14 (iterations
    tripled after a segment switch) may have had the same cause.
17. **Moving the error slicer's threshold pair onto its second code took 2 to 10 mV off the next
    decisions.** The MIMs behind 10 kohm take 10 ns to follow a code step, so the pair is moved in
    the reset before the segment. Pulled onto the code's DC value, the nodes lost the kicks' average
    that they carry (their mean came out 1.9 mV low and settled over the segment, tt); held through
    the reset and moved by the step, they lost the 40 mV common-mode rise of every reset, and the
    first decision at L01 came out 9 mV off. Only their difference is moved now, from where it was,
    by the code's step (within 0.05 mV, checked each run); the common mode is left alone.
18. **A servo whose step halved could not walk back past its start.** When the first decision of a
    segment came on the wrong side, the later steps added up to less than the first and the
    threshold stayed out of reach (tt L01, ss_hot +h1 slicer at code +5). The step now shrinks by
    0.6 a cycle, so the later ones add up to 1.4 times the first.
19. **Six decisions a segment read the phase-2 thresholds 1 to 2 mV apart from one servo path to
    another at ss_hot.** With the error slicer's code-0 dummy on phase 2 (the lane's context), a
    slicer at code +-5 there decides with a threshold that follows its own previous decision, by up
    to 3.1 mV (ss_hot, its last segment); with a live StrongARM at +162 mV in the dummy's place the
    same slicer's band was 0.05 mV wide (scratch decks, not kept). A servo then stops at whichever
    edge of that band it reached, and a split of its last decisions could land far from both. The
    deck takes seven decisions a segment, and the reading is the middle between
    the highest input decided a zero and the lowest decided a one (`slicer.threshold_from_servo`).
    Against ten decisions a segment it moves a threshold by at most 1.0 mV (ss_hot) and 0.8 mV at
    the other corners, the deck's resolution (`runs/threshold_in_lane.txt`).
20. **With the dummy's latch in the deck the operating point failed at ss_cold.** The dummy's
    StrongARM is in reset and its threshold pair at code 0, so the deck is symmetric about its
    latch, and gmin stepping stalled between its states. The latch starts at a zero (`.ic`).

## Slicer path bench (`benches/slicer_path.sp`)

1. **The +-3 mV input came out as 0 and -5.5 mV.** The operating point charged bus_couple to the
   first bit's level. The sources now sit at the data's mean at the operating point.
2. **The setup probe never crossed the flop's window.** It was placed for about 100 ps of clock delay,
   but the bench clock reaches the flop about 420 ps after its edge at ss_cold. The sweep now covers
   540 ps, with two interleaved probes for 15 ps resolution.
3. **The first post script passed a `d` that was right only because it lagged by one cycle.** The
   selected slicer's own latch must now hold the bit too.

## Slicer pair layout (`layout/slicer_pair.py`, `layout/combine.py`)

1. **A first probe of the PCells hung at 21 GB.** Sizes given as Python integers went to the PCell
   unformatted and were read in metres (w = 12 became 12 m). The script now formats every size except
   ng and m as micrometres.
2. **Magic writes every finger as its own transistor.** The pair came out with 1,062 transistors
   against the schematic's 204, and four pairs would have tripled the lane's device count and its
   time. `layout/combine.py` merges the parallel fingers of one device into one instance with m (203
   transistors and the same 1,005 capacitors), and the configurations name that netlist as the one to
   simulate. Signoff matches it against the schematic and Magic's capacitance.
3. **`signoff extract` refused to run while the configuration named the combined netlist**, which is
   made from its output. The path now comes from a variable, which `make layout` empties for the
   extraction.
4. **LVS found cp0, cm0 and vss shorted.** The first supply verticals ran down the DACs' c0 pin
   column. They now sit between the code pins (x 8.5 and 12 um).
5. **The DAC's threshold nodes came out at 64.2 and 57.4 fF.** thr_p's track ran beside the switch
   rows' source straps and thr_n's did not. The source strap now runs between the two drain tracks,
   and bit 6's drains share one mirrored track (60.8 and 61.0 fF).
6. **pSD.j gave 126 errors in the DAC.** The tie rows' pSD sat 0.04 um from the sink gates. The fix
   was a pSD enclosure of 0.05 um, the tie row 0.8 um from the row centre and rows at a 2 um pitch.
7. **The dfe_mux's d track ran beside sel** (1.4 fF between them). d now sits between the static
   frc_sel and frc_en tracks, and ck moved off the vdd rail (9.1 to 6.5 fF).
8. **The clock track coupled 0.46 fF into one StrongARM output and 0.19 fF into the other.** A vdd
   Metal2 strap along the PMOS row now screens both output tracks from it.
9. **Neighbouring PMOS PCells left pSD notches of 0.04 to 0.24 um** (pSD.b) in the StrongARM, the
   latch and the mux. One pSD box now covers each PMOS row.
10. **The first drawn StrongARM behaved as if it had a systematic offset.** On the extracted pair it
    took 421 ps to resolve +20 mV against 294 ps for -20 mV at ss_cold (the schematic gives 252 and
    254 ps), and a scratch ramp deck put its code-0 threshold at +22.5 mV at tt. Deleting groups of
    extracted capacitors located it in the couplings into the outputs. out_n took 0.75 fF from di_n
    against 0.48 fF for out_p from di_p, and 0.37 fF from the latch's inner node s against 0.03 fF for
    out_p from r. The input halves are now placed A C B D | C A D B, and the integrating-node straps
    and the output tracks cross over on the centre line (one on Metal3). The latch's input inverters
    are mirrored between vss shields, and a 2.7 um Metal2 stub on s_n balances the last 0.1 fF that
    could not be traced. The resolve bench gives 368.0 / 368.6 ps at ss_cold, and the scratch ramp
    puts both slicers' code-0 threshold between -1.3 and +0.4 mV at tt, ss_cold and ff_hot.
11. **Holding the drawn pair in the model bench's slicer decks cost six to ten times their CPU.** The
    pair's 203 transistors are evaluated at every step, 112 of them in its two static DACs, where the
    decks had stood a divider in for each DAC. Its thresholds deck also stopped on a time step at one
    servo node. The conversion was not merged then, and the model kept the schematic slicers
    (`model-extracted-slicers`, closed by note 15).
12. **The slicer DAC fault went uncaught in the first CI with the drawn pair.** The model bench listed
    `slicer_pair` among its cells, though none of its decks holds it. In the fault's copy signoff
    found the pair's extraction no longer matching the patched `slicer_dac` schematic, so the five
    model runs gave no value. The model bench now lists only the cells its decks hold.
13. **Holding the corrected drawn pair in the model bench still cost about twice the bench's CPU**
    (550 s against 271 s at tt, three attempts in `runs/model_extracted_attempts.txt`). Three quarters
    of the time is PSP103 evaluation. The pair adds 203 transistors a deck, 112 of them in its static
    DACs, while the time points and Newton iterations stay as in the schematic decks. No fix was
    found within CI's budget then, and the model kept the schematic slicers (`model-extracted-slicers`,
    closed by note 15).
14. **The thresholds deck with the drawn pairs stopped on a time step after phase 2's segment switch**
    at tt, at ss_cold and in the DAC fault's copy. After the switch the drawn +h1 slicers decide a one
    every cycle, and the Newton iterations a point roughly triple. The cause was not found. A 50 ohm
    source at the slicer inputs lets the deck finish, but the gate charge drawn through it raises the
    in-lane thresholds by about 20 %, so that workaround was not kept. The cause and its fix are in
    the model and lane bench's note 5.
15. **The model bench holds the drawn pair at the cost of its StrongARMs, latches and mux alone.**
    A DAC whose code never changes in a deck is static, so `benches/spice.py` (`static_pair`) takes
    the pair's extraction, removes every device reached from the code pins and iunit through
    transistors with the dividers and MIMs on the threshold nets, and stands in the same Thevenin
    divider and MIMs at the code's DC value. On the thresholds deck at tt this moves no in-lane
    threshold by more than the measurement's own scatter of about a millivolt, at two thirds of the
    CPU (`runs/model_steps_tt.txt`).

## Logic layout (`flow/`)

1. **Detailed routing did not converge within the CI budget.** At 50 % utilisation and a placement
   density of 0.62 the first pass took 20 CPU-minutes and left 5,675 violations, 80 % of them
   Metal2 shorts and spacing. Every Metal1 pin is reached through a Via1 and a Metal2 stub at least
   0.72 um long (the 0.144 um2 area rule), while the global router still put most vertical wires on
   Metal2 (46 % of its tracks against 8 % on Metal4). Spreading the cells alone (35 %, 0.45, Metal2
   adjustment 0.5) left 3,566, 1,301 and 980 violations after three passes of 8 CPU-minutes each.
   The fix was a site of padding on each side of every cell and a Metal2 adjustment of 0.8, so vertical
   wires go to Metal4. The router then finished clean in four passes (2,190, 195, 125, 0) and
   12 CPU-minutes.
2. **Pin access took 3 CPU-minutes and ran twice**, before global routing and again in the detailed
   router, and two threads spent about a third more CPU time on it than one. With the padding
   no cells abut and pin access takes 18 s, the detailed router reuses the stored access points
   (`-no_pin_access`), and the flow runs on one thread. The whole flow takes 21 CPU-minutes.
3. **The router's second run after the antenna repair stopped the flow** (DRT-0218, and once an
   assertion in its pin access) in two of three runs. The stock flow checks antennas after detailed
   routing, and where a net breaks the rule it adds diodes and runs the router again. The router had
   been told to reuse the access points stored before global routing (`-no_pin_access`), and the new
   diodes had none. Letting the router find its pin access itself in both runs worked but cost about
   three CPU-minutes (pin access, and a first pass a fifth longer). The fix kept is to skip the stock
   repair after routing and run it in `flow/post_drt.tcl`, whose second router run finds pin access
   itself. The cause of the violations is not fixed: a repair with a 50 % margin after global routing
   finds no net near the limit, yet two or three nets break it once routed, and the second run costs
   about 7 CPU-minutes.
4. **The clock tree builder crashed after synthesis with ABC_AREA** (signal 11 in
   `sta::Sta::checkFanoutPreamble`). abc's area script drew `clk_word`'s AND gate as a nand2 and an
   inverter, so the generated clock sat on an inverter, the likely cause (not traced further). The
   flow keeps the stock speed script.
5. **One fanout violation (11 loads against 8) after the flow's own repairs.** The stock antenna repair
   after global routing put six diodes on one net of a placement buffer that already drove five
   cells, and diodes count as loads in the fanout check; no repair step comes after it. A diode added
   after detailed routing did the same once (9 loads). The fix is `flow/post_grt.tcl`, which checks
   the fanout limit after that repair and buffers a net that breaks it, and `flow/fanout.tcl`, which
   holds the flow's repairs to 7 loads so that a diode added after routing stays within 8.
