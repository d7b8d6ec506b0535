# Logic through the stock flow

The calibration and lock logic (`rtl/`, top pll_logic) is taken to a routed block on sky130hd by the kit's stock OpenROAD-flow-scripts in `$FLOW_HOME`. `flow/run.py` runs the flow with `flow/config.mk` and `flow/pll_logic.sdc`, with every product in build/flow, and then times the routed block one corner at a time and prints the figures of the flow bench. `make flow` runs the script alone, and `signoff sim signoff/pll.toml flow` runs it as the bench that the rows flow_violations, setup_slack and hold_slack are judged on. The routed netlist for gate-level simulation is build/flow/results/sky130hd/pll_logic/base/6_final.v. `make flow-plot` draws `doc/logic_layout.png` from the final GDS with `layout/plot.py`.

![Routed logic](../logic_layout.png)

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as in `rtl/check.ys` |
| CORNERS | slow fast | the repair steps see both sign-off corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | sign-off's slow corner of sky130hd |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | sign-off's fast corner |
| CORE_UTILIZATION | 40% | as the stock run |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 4, 2 sites | halves the detailed router's work (`doc/notes/flow-cpu-time.md`) and keeps the tie cells clear of their neighbours |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair keeps a margin over the gap between a two-corner session and single-corner timing |
| OR_SEED | 17 | fixed, so a rerun routes the same |
| NUM_CORES | 2 | `flow/run.py --cores N` changes it |

Nothing of the flow is copied or changed. The Liberty files are read back from the flow's configuration (`make print-SLOW_LIB_FILES`), so the timing below uses exactly the views that the flow repaired against.

## Constraints

| Clock | Port | Period | Source |
|---|---|---|---|
| clk | clk | 15.6 ns | reference divided by 2 outside the logic, 64 MHz at the 128 MHz end of the range |
| fb | fb | 7.0 ns | feedback divider, 125 MHz in lock and up to about 140 MHz in the top band during the search |

The register bus is synchronous to clk. Its inputs have an input delay of 30% of the period (4.68 ns, minimum 0), and bus_read_data and the registered outputs to the analog (band, trim, en, start, ldo_bypass, preset, pump_en, rst_b, lock_clear, locked, cal_fail) have an output delay of 30% (minimum 0). Inputs are driven by a buf_2, and every output carries 20 fF.

The exceptions are:

- The 10-bit Gray word from the fb domain to the first flops of sync2 in the clk domain has a max delay of 7.0 ns with clock latency ignored, and no hold check. Each bit therefore arrives within one fb period of its launch, so the word sampled is at most one count off. Synthesis merges the top Gray bit with the top bit of the binary count, so one start point is fb_counter.binary[9].
- reset_n, amp_low and phase_wide are asynchronous and enter through reset_sync and sync2. They get an input delay of 0 on clk only so that they have an arrival, and a max delay of 7.0 ns from them replaces every setup and recovery check, with no hold or removal check. reset_n also releases the fb domain's reset, which is the reset crossing.
- No other path runs between the two clocks.

The derate is -early 0.95 and -late 1.05 on cells and nets, in the SDC, so the flow repairs against it.

## Timing after the flow

Each corner is timed in its own OpenROAD session (`flow/corner_timing.tcl`): that corner's Liberty alone, the final database, the committed SDC with its derate, the flow's final SPEF, and propagated clocks. check_setup must be silent and any warning of the session stops the script, so an exception that no longer matches a pin is caught. Setup slack includes the recovery checks and the max-delay bounds, and hold slack includes the removal checks. The SPEF is the flow's single extraction with the platform's rules, so neither corner sees its own RC extreme.

The violation count is the detailed router's last DRC count (from its metrics file), plus the net violations of check_antennas on the final database, plus every signal net with two or more pins and no wire (`flow/routed_checks.tcl`). The figures are read by `flow/figures.py`, tested in `tests/test_flow_figures.py` on excerpts in `tests/cases/flow`.

## Results

The run is `signoff sim signoff/pll.toml flow --out build/signoff/flow.try` on two cores (NUM_CORES 2).

| Figure | Value |
|---|---|
| violations (DRC, antenna, unrouted) | 0 (0, 0, 0) |
| setup slack, slow / fast | 0.741 / 5.095 ns |
| hold slack, slow / fast | 0.334 / 0.169 ns |
| cells, fill and tap cells left out | 1,548 |
| standard-cell area, tap cells included | 16,057 um2 |
| die | 187.1 x 187.1 um, 35,005 um2 |
| power, slow / fast | 1.81 / 2.63 mW |
| wall time | 209 s |
| CPU time of the script and all it ran | 316 s |

The worst setup path runs at the slow corner from the fb_count register through a chain of full adders (the sequencer's count comparison) into its state register. The worst hold figure is a removal check of the fb domain's reset at the fast corner. The flow's own two-corner session ended with the same setup slack and a hold slack of 0.159 ns, 10 ps under the single-corner figure.

Power is the flow's report_power with OpenSTA's default activity: each input switches at 0.1 of the fastest clock's rate (14.3 million transitions a second), and the clocks run at their SDC periods, 64.1 and 142.9 MHz. Both are above the nominal 62.5 and 125 MHz, so the figure is high. The fast corner's figure is the one printed as power_mw.

A run with `--cores 4` gave the same figures in 152 s wall and 304 s CPU.

## Not covered

- Magic DRC and LVS are not run on this block (the flow's `make lvs` fails as installed). The router's DRC count and the antenna check stand for them.
- The slow corner is not timed with max RC nor the fast one with min RC.
