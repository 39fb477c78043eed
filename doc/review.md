# Review table

Each finding of the design review of the plan (F1 to F10, lesser findings L1 to L4), the test or run in
this project that shows it closed, and its state. "Open" names the part that will close it. Runs are
named by their command; figures are in the README's table of results and in `runs/`. "The CI run" is
`bash .ci/run` on a clean clone (`runs/ci_signoff_run.txt`): SIGNOFF OPEN, every failure on the pending list.

| # | finding (short) | what shows it closed | state |
|---|---|---|---|
| F1 | A current DAC into the StrongARM's integrating nodes is not linear; its step follows gm over corners | Built: the threshold is a second input pair equal to the main pair on the same tail, so the slicer flips at (in_p - in_n) = (thr_p - thr_n) (`circuits/strongarm.sp`); the DAC's step is a ratio of rppd lengths times a fraction of vdd, its unit current from `lane_bias` (`circuits/slicer_dac.sp`). The lane bench measures the DAC's table and each used code's threshold at the slicer input at every corner (`lane` prints `dac_step_mv`, `thr_plus_h1_mv`, `thr_minus_h1_mv`). The locked row `model_h1_error` that closes it needs the model | open: closes with the model (next issue) |
| F2 | The slow corner was only hot; devices near mid-rail are slowest cold | The five locked corners run every bench: `signoff run signoff/anirx.toml` (CI) runs `lane`, `ctle_ac`, `slicer_regen` at their rows' corners, both ss corners included | closed by the CI run |
| F3 | Registers and time-outs in the clock they supervise | Logic not built | open: logic (next issue) |
| F4 | Calibration once, lane over 165 C | Step fixed in mV by design (F1 row above: DAC step printed at every corner by `lane`); the `drift` make target and the logic case need the logic | open: logic and `drift` target (next issue) |
| F5 | A dead channel calibrated to DONE | Logic not built | open: logic (next issue) |
| F6 | `cal_short` cannot null a live transmitter; TRIM ran into ADAPT with the line live | `rx_term`'s switch exists (about 1.1 kohm across the pads at tt, scratch run: it takes a residual input down by 0.8 dB only, so trim depends on the idle line, as F6 says); the `line_idle` wait, the S-curve check and the plant's leakage need the logic and the model | open: logic and model (next issue) |
| F7 | Slicer input CM at the TIA's trip point, where a StrongARM is slow | `bus_couple` AC-couples the CTLE onto the bus at 0.7 x vdd (0.84 V at tt; the lane bench prints the bus CM it measured in its log); `slicer_regen` measures `resolve_ps` at that CM at both ss corners (`signoff run`, rows `slicer_resolve`) | closed by the CI run (schematic; the extracted slicer comes with the layout) |
| F8 | The DFE mux ring is combinational; the loop setup budget too small | `dfe_mux` ends in a latch transparent while its phase clock is high (`circuits/dfe_mux.sp`); the lane runs at ff_hot in CI (`lane_errors` at ff_hot) and prints the DFE latches' own error count (`latch_errors`) beside the demux's. The locked rows `model_timing_margin` and `model_hold_margin` need the model | latch and ff_hot lane: closed by the CI run; the two model rows open (next issue) |
| F9 | Voltage budget read the limit eye as the half-eye | Needs the model's budget (`model_voltage_margin`) | open: model (next issue) |
| F10 | Bench clock phase ignored the clock path; unequal phase loads | Every phase drives the same load: its slicer pair, one error-slicer copy (the real one on phase 0, dummies on 1 to 3), one demux ck pin of equal capacitance, a 50 fF spine (`circuits/lane_core.sp`, `circuits/demux.sp`). The lane bench measures the sampling instant after the bench edge (clk_buf, spine, aperture) at each corner, places the bench clocks from it, and prints where each phase sampled from the lane's own clock edges (`sample_delay_ps`, `aperture_ps`, `phase0_offset_ps` .. `phase3_offset_ps`) | closed by the CI run |
| L1 | clk300 = ck1 / 2 capturing data aligned on ck1 is a race | `demux`: the four bits align on ck1 and clk300 divides ck3, whose edges fall 2 UI from the ck1 launches; q launches on clk300 falling (clock helper's scratch runs at five corners: least setup 107 ps, least hold 161 ps). `model.hold_margin_ps` needs the model | demux built; the printed margin is open (model, next issue) |
| L2 | A self-synchronising PRBS7 checker counts each error three times | Logic not built | open: logic (next issue) |
| L3 | "Resets low" was ambiguous | StrongARM outputs precharge to vdd while ck is low; `sr_latch` takes active-low inputs, out_p to s_n (`circuits/strongarm.sp`, `circuits/sr_latch.sp` headers); the lane's DFE latches and demux compare every bit (`lane_errors`, `latch_errors`) | closed by the CI run |
| L4 | AC-coupled stages have no DC gain | `ctle_ac` refers boost to the 10 MHz plateau; the two-stage CTLE's coupling corner is 0.21 to 0.63 MHz at the five corners (`signoff sim ... ctle_ac`, printed as a figure) | closed by the CI run |
