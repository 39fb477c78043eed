# The logic's flow

`rx_logic` goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`,
default /opt/orfs/flow, platform ihp-sg13g2). `flow/run.sh` runs it with `flow/config.mk` and
`flow/rx_logic.sdc`, and `flow/figures.py` reads the routed slack and violations from one OpenSTA
session per corner on the routed database and its SPEF. The bench `flow` of `signoff/anirx.toml` runs
the same script, and `make flow` runs it outside signoff into `build/flow`, writing its record to
`runs/flow.txt`. `make flow` reuses `build/flow`, so remove that folder first to run the flow afresh.

## Settings

Yosys reads the RTL with `read_slang` (`SYNTH_HDL_FRONTEND = slang`). The flow repairs and times the
platform's slow and fast Liberty (`CORNERS = slow fast`) with a 5 % derate. The clocks are:

| clock | period | source |
|---|---|---|
| clk300 | 3.334 ns | the lane's demux |
| clk_word | 13.336 ns | generated on the gate after clk300's divider |
| pclk | 10 ns | the SoC's APB clock, taken at 100 MHz because no document gives it |

The clocks are asynchronous to each other. Every crossing is bounded with
`set_max_delay -ignore_clock_latency` and `set_false_path -hold`, and no clock groups are used.

Every cell pin is reached through a Metal2 stub, so routing converges only with the cells spread to
35 % and padded by a site, with a Metal2 global-route adjustment of 0.8 (`fastroute.tcl`), and the
cells' own track grid (`make_tracks.tcl`). The clock tree keeps fanout 8, and the SDC is sourced again
after it (`post_cts.tcl`, with `SKIP_CTS_REPAIR_TIMING`). The repairs keep nets to 7 loads
(`fanout.tcl`, `post_grt.tcl`), so that a diode added after routing stays within the limit of 8. The
antenna repair after routing runs in `post_drt.tcl`, whose second router run finds pin access itself.
The flow runs on one thread, because two threads spent about a third more CPU on the same steps.

## Results

From `make flow` at commit 2830661 (`runs/flow.txt`), the routed logic:

| figure | value |
|---|---|
| Standard cells, fill excluded | 12,865 (1,495 flip-flops) |
| Cell area / core area / utilisation | 200,856 um^2 / 496,768 um^2 / 40.4 % |
| Worst setup slack, slow and fast corners, 5 % derate | +0.188 ns |
| Worst hold slack, slow and fast corners, 5 % derate | +0.091 ns |
| Routing DRC, antenna, unrouted, slew, capacitance and fanout violations | 0 |

The flow's CPU in each CI run is in `runs/ci_budget.txt`. Twenty attempts to make detailed routing
cheaper are recorded in `runs/flow_attempts.txt`, none kept.
