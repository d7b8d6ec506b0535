# Logic bench on the routed netlist

`make logic-gates` runs the logic bench (`python3 -m model.logic_bench`) on the netlist that the OpenROAD flow writes after routing, in place of `rtl/`. The 41 cases and the reset test are the same, with the same loop model and harness, and the target prints the same lines as the RTL bench. It is a target outside CI. It starts no flow step and fails with a message when the netlist is missing, so `make flow` must have run first.

## Run

| Setting | Value |
|---|---|
| Netlist | build/flow/results/sky130hd/pll_logic/base/6_final.v (1,601 cells, 270 of them flops, md5 135d572b0bc7c3cedbb677a70042f9af), from our run of `python3 flow/run.py` on the RTL of commit 1462d0e |
| Cell models | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v and sky130_fd_sc_hd.v, unchanged |
| Defines | FUNCTIONAL, UNIT_DELAY=#0.001 |
| Simulator | Icarus 13 under cocotb 2.1, two simulators at a time as in the RTL bench |
| Outputs read | 1 ps after each rising edge of clk (`--output-delay-ps 1`) |
| State read | status register, bits 3:0 |
| Run folder | build/gates/run |
| Command | `make -o .venv/ready logic-gates`, because the worktree's .venv/ready is older than requirements.txt and plain `make logic-gates` tries to rebuild the shared environment |

The flow run that made the netlist printed these figures (two cores, 738 s of CPU by the script's own count and 670 s of wall time on a machine at a load of about 11):

| Figure | Value |
|---|---|
| violations (DRC, antenna, unrouted) | 0 (0, 0, 0) |
| setup slack, slow / fast | 0.615 / 5.296 ns |
| hold slack, slow / fast | 0.330 / 0.161 ns |
| cells | 1,601 |
| standard-cell area | 17,103 um2 |
| die area | 37,322 um2 |
| power, slow / fast | 2.04 / 2.97 mW |

Against the netlist of commit 6881460 (1,548 cells, 249 flops, 16,057 um2, setup slack 0.741 ns at slow) the restart, the overrides taken at state entry and the amp_low flag add 21 flops and about 1,050 um2 of cells, and the setup slack at slow falls by 0.126 ns.

FUNCTIONAL selects the cell models without specify blocks or timing checks. UNIT_DELAY is the only delay in them and sits on the flops' output, while the combinational cells have none. The cell files carry `timescale 1ns/1ps`, so #0.001 is 1 ps. The clock tree's buffers then settle within the time step of the edge, before any flop output moves, and there is no race between the clock tree and the data. The RTL run reads the outputs in the read-only phase of the edge, and the gate-level run reads them 1 ps later. An event of the model that falls within that picosecond reaches the logic 1 ps late, which only moves a feedback edge that the counter counts anyway.

The flow's 6_final.v holds no fill, tap or decap cells and no power pins, so it compiles against the models as written. Nothing in it is edited.

## State from the status register

A netlist keeps no `sequencer.state`, which several cases read. On gates the harness takes the state from bits 3:0 of the status register. It keeps the bus on address 2 whenever no read or write is queued, and a cycle in which the bus is on another address keeps the last state. The status word is registered, so this state trails the sequencer's by one cycle, as band, trim and the other registered outputs already do. The RTL run still reads `dut.sequencer.state` and puts nothing new on the bus. `--netlist` passes the choice to the simulator through LOGIC_STATE_SOURCE and LOGIC_OUTPUT_DELAY_PS.

The first gate-level run, on a netlist we synthesised with yosys before the flow's existed, failed outside_every_band (failed after TRIM0) and amp_low_at_top (failed after START). Both cases looked up the state before FAIL at the edge on which cal_fail rose, and from the status register FAIL shows one cycle after that. The case now looks the state up after the 2 µs in which cal_fail must hold, with the same check and the same printed lines on RTL.

## Results

Last run of `make -o .venv/ready logic-gates` on the netlist above: 41 cases, no failure, no unknown output in the reset test. It took 84.2 s of CPU and 67 s of wall time. The RTL bench on the same RTL (`signoff sim signoff/pll.toml logic --out build/runs/logic`) took 78.9 s of CPU, with the flow running beside it. Most of the CPU goes to the loop model and the harness in Python, so the netlist adds little.

Earlier netlists of the RTL of commit 6881460 passed the 37 cases of that time, in 70 to 80 s of CPU (39 to 51 s of wall time), against 54 to 65 s on RTL.

| Case | Result | Band | Trim | Lock time (µs) | Other figures |
|---|---|---|---|---|---|
| lock_122mhz | pass | 10 | 11 | 29.34 |  |
| lock_125mhz | pass | 8 | 11 | 28.35 |  |
| lock_128mhz | pass | 6 | 11 | 25.31 |  |
| outside_every_band | pass |  |  |  | failed after SEARCH |
| disturbance_step | pass | 5 | 11 | 29.06 | lost 0.08 µs after the step |
| railed_beyond_band | pass | 8 | 11 | 29.06 | offset −75.88 MHz, flag cleared 0.8 µs and SEARCH 15.83 µs after the ramp |
| pump_disabled | pass |  |  |  | 0 lock reports, 5266 wide edges, cal_fail 1 |
| trim_shift_two_steps | pass | 8 | 13 | 30.89 |  |
| amp_low_never | pass | 9 | 0 | 30.93 |  |
| amp_low_at_top | pass |  |  |  | failed after TRIM0 |
| reset_mid_search | pass | 8 | 11 | 28.58 |  |
| manual_overrides | pass | 8 | 11 | 28.22 |  |
| oscillator_stop_5us | pass | 8 | 11 | 28.35 | locked fell 0.08 µs and START came 0.23 µs after the stop, lock 26.04 µs after the oscillator came back |
| oscillator_stop_30us | pass | 8 | 11 | 28.35 | locked fell 0.08 µs and START came 0.23 µs after the stop, lock 26.04 µs after the oscillator came back |
| override_mid_search | pass | 6 | 30 | 23.52 | counts 255, 268, 262, 258 with and without the write |
| amp_low_while_locked | pass | 8 | 11 | 28.35 | LOCKED kept, status bit 10 set, held, cleared by a write of 1 and by enable |
| sweep_122.00mhz | pass | 10 | 11 | 29.34 |  |
| sweep_122.25mhz | pass | 10 | 11 | 26.63 |  |
| sweep_122.50mhz | pass | 10 | 11 | 28.93 |  |
| sweep_122.75mhz | pass | 10 | 11 | 28.87 |  |
| sweep_123.00mhz | pass | 9 | 11 | 28.81 |  |
| sweep_123.25mhz | pass | 9 | 11 | 28.75 |  |
| sweep_123.50mhz | pass | 9 | 11 | 28.70 |  |
| sweep_123.75mhz | pass | 9 | 11 | 26.25 |  |
| sweep_124.00mhz | pass | 9 | 11 | 26.26 |  |
| sweep_124.25mhz | pass | 8 | 11 | 28.39 |  |
| sweep_124.50mhz | pass | 8 | 11 | 28.67 |  |
| sweep_124.75mhz | pass | 8 | 11 | 28.41 |  |
| sweep_125.00mhz | pass | 8 | 11 | 28.35 |  |
| sweep_125.25mhz | pass | 8 | 11 | 26.00 |  |
| sweep_125.50mhz | pass | 8 | 11 | 28.18 |  |
| sweep_125.75mhz | pass | 8 | 11 | 28.41 |  |
| sweep_126.00mhz | pass | 7 | 11 | 28.43 |  |
| sweep_126.25mhz | pass | 7 | 11 | 28.32 |  |
| sweep_126.50mhz | pass | 7 | 11 | 28.24 |  |
| sweep_126.75mhz | pass | 7 | 11 | 25.63 |  |
| sweep_127.00mhz | pass | 7 | 11 | 25.64 |  |
| sweep_127.25mhz | pass | 7 | 11 | 27.79 |  |
| sweep_127.50mhz | pass | 6 | 11 | 27.73 |  |
| sweep_127.75mhz | pass | 6 | 11 | 27.68 |  |
| sweep_128.00mhz | pass | 6 | 11 | 25.31 |  |

Every lock case settled to a phase error of 0.0 ps, as on RTL. Every figure equals the RTL bench's except three, each a state seen one cycle later:

- railed_beyond_band sees SEARCH 15.83 µs after the ramp (15.81 µs on RTL).
- reset_mid_search stops on SEARCH one cycle later, so its reset and new enable fall at another phase of the model and the lock takes 28.58 µs (28.54 µs on RTL).
- The two oscillator stops see START 0.23 µs after the stop (0.21 µs on RTL). The states they list after the loss of lock also begin with SEARCH and end before LOCKED, because the harness records them from the status register, while their lock times are those of RTL.

We ran these four cases and the other two new ones on the same RTL with the state read from the status register as well (`LOGIC_STATE_SOURCE=status python3 -m model.logic_bench --cases ...`, 17.7 s of CPU). It gave 15.83 µs, 28.58 µs and 0.23 µs too, so the differences come from the state source, not from the netlist.

## Reset and unknown values

With these models the reset test finds no unknown output, and no case met an x or z on an output (the harness stops a case on the first one). The kit's flops with asynchronous reset or set (dfrtp, dfstp) leave no X-pessimism at reset in this design.

With UNIT_DELAY=#1, the usual value, every flop takes 1 ns. We ran the same command with it on the netlist of commit 6881460 and `--output-delay-ps 1000`. The reset test then reported all 12 outputs unknown, in its first sample only:

```
reset: unknown outputs 111111111111 with reset asserted before any clock
```

The first case of each simulator (lock_122mhz and lock_125mhz) stopped with `output band is unknown (XXXX) at 0.003 us`, and the other 35 passed. The reset reaches every output through two flops, the second stage of reset_sync and then the output register, which takes 2 ns at this delay, while the testbench and the harness read the outputs 1 ns after reset_n falls. This is the unit delay and not X-pessimism of the models, which is why the target uses 1 ps. `tests/logic/test_gate_level.py` holds both answers on a yosys netlist.

## Other netlists

These runs were made on the netlist of commit 6881460 and were not repeated on the one above.

- Physical cells: OpenROAD's `write_verilog` on 6_final.odb keeps 3,001 fill and 448 tap cells. The FUNCTIONAL models define these cells with no ports, and that netlist passed all 37 cases and the reset test (71.6 s of CPU).
- Power pins: the same netlist written with `-include_pwr_gnd` does not compile against these models (`port VGND is not a port of FILLER_0_0`), so the bench fails on it. 6_final.v has no power pins, and no run-time copy that ties them is written.
- Fault: in a copy of 6_final.v in build/gates/fault, the flop of state bit 1 takes its own output as D. lock_125mhz and amp_low_at_top then fail with the state held in START, which shows that the cases judge the netlist.

## Open points

- The run is functional. Timing of the netlist is the flow's static timing analysis, and no SDF was annotated.
- A figure that times a state (SEARCH in the railed case, START in the oscillator stops) comes out up to one cycle (16 ns) late on gates.
- The result holds for the netlist of the md5 above. A new flow run needs a new `make logic-gates`.
