# anirx logic (not built yet)

The logic is the next part to be built (architecture, section 5: `rx_deser`, `rx_prbs7`, `rx_seq`,
`rx_regs`, `rx_logic`). Until it exists, the lane bench sets its codes by the plain procedure written
in `benches/lane.py` and in `signoff/pending`. This page holds rules that the logic must follow,
found after the plan was written; each has a row in `signoff/pending` until the part that meets it is
built and tested.

## rx_seq: wait for data after trim (second review of the plan, case 1)

Offset trim runs with the far-end transmitter in electrical idle (`line_idle` set by the SoC). After
TRIM the sequencer does not go straight to ADAPT: with h1 = 0 and an idle line the trimmed slicers turn
noise into random bits, both adapted levels settle near 0 mV and the level checks would report FAIL
`no signal` on a healthy link. So:

- TRIM ends in a state WAIT_DATA: `cal_short` released, status "trim done" visible in the registers.
- WAIT_DATA leaves for ADAPT only after the SoC clears `line_idle`, and after a settling count (in
  `clk_word` cycles, a register) for the coupling capacitors and the CTLE to settle.
- WAIT_DATA has its own time-out (a register, counted in `pclk` by the watchdog) ending in FAIL
  `no data`.
- The cocotb bench has a case with a late transmitter: the plant sends data only some time after
  `line_idle` is cleared, and the link must still end in DONE; and a case where data never comes, which
  must end in FAIL `no data`.

## rx_seq: h1 may be negative (found on the transistor front end)

At the boost codes with the widest one-tap eye the CTLE over-equalises and the first post-cursor is
negative: the lane bench's pulse response gives h1 = -47 mV at tt with code 7 and -22 mV at ss_cold
with code 6 (`runs/lane_*.txt`, `h1_mv`). The plan's level check `0 <= h1 < L11` (architecture,
section 5) would then report FAIL on a good link. The check must accept |h1| < L11 of either sign,
or the sequencer must bound the boost code so that h1 stays positive; the loop-unrolled DFE itself
works with either sign (`cp = trim + h1`, `cm = trim - h1`).
