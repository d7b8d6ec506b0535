# Calibration logic

The logic in `rtl/` starts the analog blocks, trims the tail current, picks the band and watches lock. It is synthesisable SystemVerilog with `pll_logic` as its top, one module a file:

| File | Module | Role |
|---|---|---|
| rtl/pll_logic.sv | pll_logic | top: resets, feedback count, synchronisers |
| rtl/pll_sequencer.sv | pll_sequencer | states, trim, band search, recount, lock detector |
| rtl/pll_registers.sv | pll_registers | bus registers |
| rtl/gray_counter.sv | gray_counter | feedback edge counter in the fb domain |
| rtl/sync2.sv | sync2 | two-flop synchroniser |
| rtl/reset_sync.sv | reset_sync | asynchronous assertion, synchronised release |

## Clocks and resets

The logic runs on `clk` at 62.5 MHz, the reference divided by 2. We keep the divide-by-2 outside the logic, as a single flip-flop beside the reference buffer, so the OpenROAD flow sees `clk` as a primary clock on an input port, of 15.6 ns at the 128 MHz end of the reference range. A generated clock defined on a divider register inside the logic would crash clock-tree synthesis unless it were moved to a gate after the register. Every edge of `clk` falls on a reference edge, so the reference count is two per logic cycle.

`fb` clocks its own 10-bit counter, which keeps a registered Gray copy, so `fb` is a second clock of 7.8 ns, asynchronous to `clk`. Only the Gray word and the reset cross between the domains, and the Gray word passes two flops in the `clk` domain. `amp_low` and `phase_wide` each enter through two flops of their own.

`reset_n` resets every flop at once. Its release is synchronised in each domain by two flops, so the `fb` domain leaves reset only once the divider runs.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 62.5 MHz logic clock |
| reset_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | feedback clock from the divider |
| amp_low | in | 1 | amplitude comparator, high when the tank is below its trip |
| phase_wide | in | 1 | lock_window latch, high once up and dn have differed by more than its threshold since the last clear |
| vctrl_high | in | 1 | vctrl_window, high while vctrl is above 1.2 V |
| vctrl_low | in | 1 | vctrl_window, high while vctrl is below 0.6 V |
| band | out | 4 | bank code, a higher code gives a lower frequency |
| trim | out | 5 | tail current code |
| en | out | 1 | bandgap, bias and ldo enable |
| start | out | 1 | ldo start input and the filters' start switches |
| ldo_bypass | out | 1 | ldo bypass, from the control register |
| preset | out | 1 | holds vctrl at 0.9 V |
| pump_en | out | 1 | charge pump enable |
| rst_b | out | 1 | divider reset, active low |
| lock_clear | out | 1 | clears the lock_window latch, a pulse of one cycle |
| locked | out | 1 | lock flag |
| cal_fail | out | 1 | calibration failure flag |
| bus_address | in | 2 | register address |
| bus_write_data | in | 32 | write data |
| bus_write_enable | in | 1 | write strobe, sampled on the rising edge of clk |
| bus_read_data | out | 32 | read data of the address of the previous cycle |

## States

All outputs are registered. Counts are taken over 128 logic cycles (256 reference cycles) after 16 cycles of band settling, and each trim step waits 16 cycles. The comparator needs up to 136 ns near its trip, which with the output register and the synchroniser takes 12 cycles, so 16 leaves margin.

| State | Code | Outputs | Action | Exit |
|---|---|---|---|---|
| OFF | 0 | en, start, pump_en, rst_b low, preset high, band 8, trim 31 | none | enable set |
| START | 1 | en, start, pump_en, rst_b, preset high, band 8, trim 31 | wait 192 cycles; after a restart the 192 cycles count from the first feedback edge back | TRIM0 |
| TRIM0 | 2 | band 8 | trim down one code a step from 31 until amp_low, then back off one code; code 0 is kept when amp_low never comes | SEARCH, or FAIL when amp_low is set at 31 |
| SEARCH | 3 | preset high, trim at the TRIM0 code | binary search of the band on the sign of (count − 256); a count of 256 or more keeps the bit; then the nearer to 256 of the last band kept and the last band rejected, with band 0 counted when no trial was kept | TRIM, or FAIL when the chosen count is more than 2 off |
| TRIM | 4 | chosen band | trim down from the TRIM0 code plus 4 (at most 31) as in TRIM0 | RECOUNT, or FAIL when amp_low is set at the first code |
| RECOUNT | 5 | preset high | count the band at the new trim, then its neighbour towards the target; while the neighbour is nearer to 256 it is kept and the next one in the same direction is counted | SETTLE, or FAIL when the kept count is more than 2 off |
| SETTLE | 6 | preset falls after a feedback edge | windows of 256 cycles (512 reference cycles) on the difference of the reference and feedback counts, each opened by lock_clear; a wide phase opens the next window at once | LOCKED when the difference stays within 1 of its value at the window start and no wide phase is seen; FAIL when no window has passed within 2048 cycles of release |
| LOCKED | 7 | locked high while the phase is narrow, preset low | the difference at lock is stored and compared every cycle, with no restart; windows of 256 cycles go on, each opened by lock_clear; amp_low sets the amp_low status bit and does nothing else; band tracking (below) | SEARCH, with locked low, once the difference has moved by 2, and START 8 cycles later when the feedback is dead |
| FAIL | 8 | cal_fail high, preset high | none | OFF when enable is cleared |

In LOCKED a wide phase lowers locked at once, and locked rises again at the end of the first window without one. The state stays LOCKED meanwhile, and only the count rule starts a new search. A phase excursion that the loop rides out (a reference or supply transient) is then reported as a loss of lock without costing the 20 µs of a new calibration, while a loop that slips cycles is searched again as before.

Clearing enable takes every state to OFF and clears locked, cal_fail and the amp_low and band-limit status bits. The recount walks on past one neighbour because trim can move the band by up to two steps.

### Band tracking in LOCKED

The band is chosen once, at whatever temperature the chip starts, and the tank then drifts by about one band step from -40 to 125 C. The analog cell `vctrl_window` (`circuits/vctrl_window.spice`) compares vctrl with vbg (1.2 V) and vbg/2 (0.6 V), with about 20 mV of hysteresis, and its two outputs enter through a two-flop synchroniser. In LOCKED, with locked high, the manual band bit clear and tracking enabled, an output that stays high for 64 cycles (1 µs) steps the band by one towards the middle of the range: vctrl_high lowers the code (a higher frequency) and vctrl_low raises it. After a step the window is ignored for 4096 cycles (65.5 µs), which outlasts the bank's slowed transition. A step that would pass band 0 or band 15 is not made and sets the band-limit status bit instead.

A step must be slow against the loop (10 µs or more for one band) for the phase error to stay under 100 ps, with no bit ahead of another. The slowed bank driver that this needs did not land (doc/notes/band-tracking.md), so the drivers switch a band in about 100 ns in lock as in calibration. The model bench then gives 0.7 to 1.4 ns of phase error in a step, so the count rule sees no slip and the state stays LOCKED, but a step that passes the phase window's 1 ns lowers locked until the next clean window, and the rows track_step_error and temperature_hold are not met.

### Restart after a supply event

When vreg collapses the oscillator stops, the feedback count stands still and the count rule clears locked within a cycle or two. A new search would only count zero and end in FAIL, so the sequencer restarts instead. From a loss of lock until LOCKED is reached again, 8 cycles with no feedback edge take any state other than START and FAIL to START, with band 8 and trim 31. A loss of lock by a dead oscillator therefore shows SEARCH for about 8 cycles and then START.

START holds for as long as the feedback stays dead, with start high, and its 192 cycles count from the first feedback edge back. The regulator, the bias and the whole calibration then run again as at a cold start, with no write of enable. The hold has no time limit, and the bench covers stops of 5 and 30 µs. Meanwhile the status register reads START with locked low and cal_fail low. A cold start is not affected, because only a loss of lock arms the restart.

### Manual band and trim

With the manual band bit set, SEARCH and RECOUNT pass through at once and the override band is driven. With the manual trim bit set, TRIM0 and TRIM pass through and the override trim is driven. Each state takes the two manual bits and the override register in its first cycle and holds them until it is left, so a write never moves band or trim inside a count window. A write lands at the next change of state. In LOCKED or FAIL that is the next loss of lock or a clear and set of enable.

## Phase window

The count rule alone cannot see a loop whose pump does nothing, because the oscillator then sits at its band's 0.9 V frequency, about 0.12% from the target, and the count difference moves by only 0.63 a window. The phase does move, by about 5 ns a window, against less than 100 ps in lock. The analog cell `lock_window` (`circuits/lock_window.spice`) watches the PFD's up and dn and sets a latch, `wide`, once they differ for longer than about 1 ns. It contains:

- an XOR of up and dn from minimum-size gates, so each input adds about 2 fF to nets that drive the pump's switches,
- a ramp that charges a 50 fF MIM capacitor through 20 kΩ of res_high_po while up and dn differ, and is emptied at once when they agree,
- a NAND that sets an SR latch when the ramp passes its threshold, blocked while lock_clear is high so that a clear always wins.

The PFD's reset pulses (150 to 300 ps) come on both outputs together and never set the latch. `wide` reaches the logic through a two-flop synchroniser and needs no timing. The latch is cleared for the whole cycle of lock_clear, and the sequencer ignores phase_wide for 3 cycles after each clear (the clear register and the synchroniser).

The bench `benches/lock_window.sp` drives up and dn through kit inverters with the reset pulse's width, loads `wide` with 10 fF of wire and a kit flip-flop, and finds the threshold by bisection to 16 ps. Schematic figures from `signoff sim` of the bench `lockwin` at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| threshold, up first (ps) | 1000 | 1484 | 688 |
| threshold, dn first (ps) | 1031 | 1516 | 719 |
| lone reset pulse of 150 or 300 ps sets wide | 0 | 0 | 0 |
| load on up (fF) | 2.21 | 2.18 | 2.24 |
| load on dn (fF) | 1.79 | 1.65 | 1.90 |
| CPU time (s) | 23.4 | 21.4 | 21.4 |

## Registers

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 ldo_bypass, 2 manual band, 3 manual trim, 4 tracking off | read, write | 0 |
| 1 | override | 3:0 band, 12:8 trim | read, write | band 8, trim 31 |
| 2 | status | 3:0 state code, 8 locked, 9 cal_fail, 10 amp_low, 11 band limit | read; a write of 1 to bit 10 or 11 clears that bit | 0 |
| 3 | result | 3:0 band, 12:8 trim, 25:16 last count | read | band 8, trim 31, count 0 |

Unused bits read as 0. A write lands on the rising edge of `clk` with `bus_write_enable` high, and a read returns the addressed word one cycle later.

The amp_low bit is set when the synchronised comparator output is high in LOCKED. It changes nothing else, so the state, locked, band and trim stay as they were. The bit holds until a 1 is written to bit 10 of the status register or enable is cleared, and a read in the cycle after that write already returns 0. If amp_low is still high, the bit is set again on the next edge. TRIM0 and TRIM use amp_low for the trim and never set the bit. The synchroniser samples at 62.5 MHz, so a comparator pulse shorter than 16 ns can be missed.

## Checks

Synthesis with no latch and no warning (slang's whole warning set is an error):

```
yosys -q -e '.*' -s rtl/check.ys
```

The reset test, `tests/logic/reset_tb.sv`, asserts `reset_n` in Icarus and reads every output with reset asserted before any clock, with reset asserted and the clock running, and eight cycles after release. It prints `unknown_outputs`, the number of outputs with any x or z bit.

The bench `python3 -m model.logic_bench` runs the reset test and then the cases below in Icarus under cocotb, with the edge-by-edge loop model closed around the logic at its design values (`design_params`). Reference edges of the model toggle `clk`, the model's feedback edges drive `fb` at their times rounded to 1 ps, `amp_low` follows the oscillator table 136 ns after each change of band or trim, and band, trim, preset and pump_en go back into the model at each rising edge. A case can stop the model's oscillator, which then gains no phase and gives no feedback edge, with amp_low high from 136 ns after the stop to 136 ns after its end. A case can also force amp_low at once. The lock_window cell is modelled from the model's paired phase errors: `phase_wide` is set once any feedback edge lies more than 1 ns from its reference edge since the last clear, and is cleared while `lock_clear` is high at a rising edge. The cases run in two simulators at once. A lock case passes when locked rises, the band's range over 0.5 to 1.3 V at the final trim contains 32·fref, and the last 20 phase errors are within 100 ps.

| Case | Condition | Pass |
|---|---|---|
| lock_122mhz, lock_125mhz, lock_128mhz | cold start | lock |
| sweep_122.00mhz to sweep_128.00mhz | cold start every 0.25 MHz | lock on a band that reaches the target |
| outside_every_band | reference 110 MHz | cal_fail after SEARCH, never locked |
| disturbance_step | −150 MHz step after lock | locked falls, SEARCH reruns, lock on a band that reaches with the step |
| railed_beyond_band | offset ramped after lock until the band's top is 0.1% below the target | locked falls, and the state reaches SEARCH within 40 µs of the ramp |
| pump_disabled | pump current forced off in the model | lock never reported |
| trim_shift_two_steps | amplitude falls 4% a band code and trim moves the band two steps, at 122 MHz | lock on a band that reaches the target |
| amp_low_never | trip at 0.01 V | lock with trim 0 |
| amp_low_at_top | trip at 10 V | cal_fail after TRIM0 |
| reset_mid_search | reset_n asserted 3 µs into SEARCH | every output at its reset value, control cleared, lock after a new enable |
| manual_overrides | band 7, trim 14 and ldo_bypass through the bus | those codes driven, lock, override, status and result read back, then a calibrated lock on another band |
| oscillator_stop_5us, oscillator_stop_30us | oscillator stopped for 5 or 30 µs, 0.5 µs after lock, and no bus write | locked falls, START before the oscillator comes back, no FAIL and no cal_fail, lock again on a band that reaches the target |
| override_mid_search | manual trim with trim 14, then trim 30 written to the override 1 µs into SEARCH, inside its first count | the counts read from the result register equal those of the same search with no write, trim 14 alone is driven in SEARCH, trim 30 from the next state on, and lock |
| track_band_up, track_band_down | frequency drift of +40 or −40 MHz over 60 µs after lock at 125 MHz, design bank slew | one step of the band up or down, locked held, phase error within 100 ps during the step, band-limit bit clear |
| track_top_band, track_bottom_band | lock on band 15 (114.9 MHz) with +40 MHz drift, or on band 0 (137.5 MHz) with −70 MHz | no step past the end, locked held, band-limit bit set |
| track_disabled | −40 MHz drift at 125 MHz with the tracking-off bit set | no step, locked held |
| amp_low_while_locked | amp_low forced high for 2 µs in LOCKED | state LOCKED, locked, band and trim kept and the phase error within 100 ps; status bit 10 clear at lock, set while amp_low is high and after it falls, cleared by a write of 1, set again by amp_low, and cleared with enable |

The tracking cases model the window from the model's vctrl at each reference edge with thresholds of 1.20 and 0.60 V and 20 mV of hysteresis. The model switches band at once, so a step made while preset is low adds the difference between the band frequencies at the effective code and at the new code, where the effective code sums each bit's share of its capacitance over the step. These cases use a design bank slew, with every drive on an 8 µs RC and a C-V transition centred at mid-rail (`BankSlew.design` in `tests/logic/tracking.py`), which judges the logic and not the bank driver. The bank driver has no such slow mode, and the model bench replaces the slew and the window with figures measured at its corner.

The disturbance and railed cases hold each band's tuning curve flat outside the table's 0.3 to 1.5 V, because the design table extrapolates linearly and the design pump has no compliance limit, so the model loop would otherwise follow any offset (`doc/notes/logic-railed-loop-in-model.md`).

The bench prints one line a case, then `failures`, `cases` and `unknown_outputs`. A simulation that does not run, or a case that leaves no result, is a failure and the command exits non-zero. The whole bench takes about 80 s of CPU on two processes.

The logic fault, `tests/faults/lock_window_restart.patch`, makes LOCKED take its stored difference again every window. The railed loop then drifts by only 0.5 a window and stays in LOCKED, so `railed_beyond_band` fails. The phase window lowers the flag 0.8 µs after the ramp either way, which is why the case waits for SEARCH. We applied the patch with `patch -p1` to a copy of the tree at the RTL of commit 1462d0e and ran `signoff sim signoff/pll.toml logic` there: railed_beyond_band failed (state LOCKED 40 µs after the ramp), `railed_failures = 1`, and the other 40 cases passed (85.0 s of CPU).

Results of one run of the whole bench on the RTL of commit 1462d0e (`signoff sim signoff/pll.toml logic --out build/runs/logic`, 78.9 s of CPU and 104 s of wall time beside a flow run): 41 cases, no failure, no unknown output. Lock times run from 25.3 to 30.9 µs (trim_shift_two_steps and amp_low_never are the longest, lock_128mhz and sweep_128.00mhz the shortest), as on the RTL before the restart. With the pump disabled lock is never reported and cal_fail comes 2048 cycles after release. In the railed case locked falls 0.8 µs after the ramp and SEARCH follows 15.8 µs after it.

In both oscillator stops locked falls 0.08 µs after the stop, START comes 0.21 µs after it, and lock returns 26.0 µs after the oscillator does, on band 8 and trim 11 as at the cold start. In override_mid_search the four counts of the search are 255, 268, 262 and 258 with and without the write, and the loop locks on band 6 at trim 30 in 23.5 µs. The four new cases on the RTL before the restart (commit d15059d, `python3 -m model.logic_bench --cases` in a copy of the tree with the new bench, 9.4 s of CPU) all failed: both stops ended in FAIL after SEARCH with cal_fail set, the write moved the counts to 252, 262, 256 and 253 with trims 14 and 30 driven in SEARCH, and the status register had no amp_low bit.

manual_overrides locks in 28.2 µs, against 25.9 µs before. In the one cycle of OFF between its two starts the outputs now hold the override codes taken in LOCKED, so the model's divider phase and then the first count of RECOUNT differ, and RECOUNT counts one more neighbour.

## Known limits

- The threshold spreads from 0.69 ns at ff to 1.52 ns at ss (schematic). The harness models it as 1 ns at every corner.
- A loop that holds a static phase error above the threshold without drifting in count (a pump far out of balance, for example) stays in LOCKED with locked low and raises no cal_fail.
- The transistor loop decks do not drive lock_clear yet, so the cell's latch is not exercised in the closed transistor loop.
- A supply that never comes back leaves the logic in START with start high, locked low and no cal_fail. The host sees it only from the state code.
- A supply event during a cold start, before the first lock, still ends in FAIL and needs a clear and set of enable. So can a supply event after a loss of lock that corrupts the counts of the new search without stopping the feedback for 8 cycles.
- The restart keeps rst_b high, so a divider that came back stuck would hold START for good. The restart is simulated on the loop model only, with an oscillator that stops and starts at once, and not with the regulator, bias and divider on transistors.

## Cold start

`model/cold_start.py` runs one cold start on the same harness and returns the lock time, which is the later of the locked flag and the last phase error over 100 ps after preset is released, counted from the enable write. `doc/cold_start_tt.png` shows the states and the oscillator frequency at 125 MHz on the design values (`python3 -m model.cold_start --plot doc/cold_start_tt.png`).
