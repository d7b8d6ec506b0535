# squall-lc

squall-lc is the transmit-clock PLL of a 4 Gb/s serial lane, on SKY130 at 1.8 V. It multiplies a
122 to 128 MHz reference by 32 into a 3.904 to 4.096 GHz clock with an integer-N charge-pump loop
of about 2 MHz bandwidth. The oscillator is an NMOS-only LC VCO with two analog varactor pairs and
a 4-bit bank of MOS varactor pairs, fed from the IP's own low-dropout regulator. Calibration logic
in SystemVerilog starts the blocks, trims the tail current, searches the band and watches lock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, in `circuits/`, and the
logic is in `rtl/`. The VCO core is also drawn (`layout/vco_core.tcl`), and every bench simulates
its extracted netlist. The logic goes through the kit's stock OpenROAD flow (`flow/`). The coil is
a pi model outside the drawn cell. The user's datasheet is `doc/datasheet.md`, generated from the
sign-off runs by `doc/datasheet.py`.

The technique that sets the design apart is the oscillator's analog tuning. Two varactor pairs with
their wells on vctrl sit behind coupling capacitors, with their gates biased at two different
voltages from a filtered string of their own, so neither vreg nor the bank sees them and their C-V
slopes add to a nearly flat gain. On the extracted core Kvco stays within 1.19:1 over 0.5 to
1.3 V at every corner (vco bench), which holds the loop's bandwidth within 1.32 to 2.00 MHz and its
margin above 57.7 degrees over every corner, control voltage and reference (model bench,
estimates, CI run below).

## Block diagram

```
                   vdd18 (1.8 V)
                      |
   +---------+   +----+----+  vreg 1.35 V   +-------------- VCO core ----------------+
   | bandgap |-->|   ldo   |--------------->| coil (pi model), NMOS cross pair       |
   +---------+   +---------+   (bypass)     | tail DAC trim[4:0] <- beta_bias (RC)   |
     | vbg                                  | analog varactors <- vctrl              |
     v                                      | bank varactors <- bank_driver (RC rail)|
ref +-----+ up/dn +-------------+ vctrl     +-------------------+--------------------+
--->| pfd |---+-->| charge_pump |--+--> loop_filter             | vco_p / vco_n
    +-----+   |   +-------------+  |                            +--> cml_buffer --> retimer
       ^ fb   +--> lock_window --> phase_wide                   +--> peak_detector --> amp_comparator --> amp_low
       |                           |                            +--> cml_div2 (vreg) --> cml_to_cmos --> tspc_div2
       |                           |                                 --> tspc_div2 --> cmos_div4 --> fb_retime (vreg)
       +--------------------------------------------------------------------------------------+ fb

   vctrl --> vctrl_window --> vctrl_high, vctrl_low (band tracking in lock)

   rtl/pll_logic (62.5 MHz): band, trim, en, start, preset, pump_en, rst_b, lock_clear <-> amp_low, fb, phase_wide,
                             vctrl_high, vctrl_low
```

| Block | File | Supply | Role |
|---|---|---|---|
| bandgap | circuits/bandgap.spice | vdd18 | 1.2 V reference |
| beta_bias | circuits/beta_bias.spice | vdd18 | 20 uA reference of the tail DAC that rises with the tank loss (poly and n+ diffusion resistor), and 40 uA for the varactor string, cascoded against the rail |
| ldo | circuits/ldo.spice | vdd18 | 1.35 V for the VCO and CML divider, with bypass and a start input |
| pfd | circuits/pfd.spice | vdd18 | tristate phase-frequency detector with matched input buffers |
| lock_window | circuits/lock_window.spice | vdd18 | latches when up and dn differ by more than about 1 ns, for the lock detector |
| vctrl_window | circuits/vctrl_window.spice | vdd18 | vctrl above 1.2 V or below 0.6 V, for band tracking in lock |
| charge_pump | circuits/charge_pump.spice | vdd18 | current steering, Icp = vbg/R (100 uA at tt), replica-biased dump buffer, preset to 0.9 V |
| loop_filter | circuits/loop_filter.spice | | R of 34 kohm and C1 of 24 pF; the varactor wells, the pump and the core's vctrl wiring (about 1 pF) serve as C2 |
| vco_core | circuits/vco_core.spice, layout/vco_core.tcl | vreg | drawn: cross pair, tail DAC, analog pairs and 4-bit bank with their coupling caps and gate-bias resistors |
| vco_bias | circuits/vco_bias.spice | vdd18 | the core's bias string and tap filters, DAC gate filter, decoupling and start switches |
| coil | circuits/coil.spice | | pi model, Q of 12, 11 and 10 at -40, 27 and 125 C |
| bank_driver | circuits/bank_driver.spice | RC-filtered vdd18 | drives the bank to the rails |
| peak_detector | circuits/peak_detector.spice | vreg | tank amplitude and its threshold, set from vbg through a follower |
| amp_comparator | circuits/amp_comparator.spice | vdd18 | amp_low to the logic |
| cml_div2 | circuits/cml_div2.spice | vreg | 4 GHz to 2 GHz |
| cml_to_cmos | circuits/cml_to_cmos.spice | vdd18 | 2 GHz to CMOS levels |
| tspc_div2 | circuits/tspc_div2.spice | vdd18 | used twice, 2 GHz to 500 MHz |
| cmos_div4 | circuits/cmos_div4.spice | vdd18 | static, resettable, 500 MHz to 125 MHz |
| fb_retime | circuits/fb_retime.spice | vreg | retimes the feedback edge in three stages |
| cml_buffer | circuits/cml_buffer.spice | vdd18 | output to the serializer's retimer, with filtered bias |

The top level is `circuits/pll.spice`. The crystal buffer and the retimer input are bench fixtures
in `benches/`. The logic (`doc/logic.md`) is clocked at 62.5 MHz, the reference divided by 2 in a
flop outside the logic, and its lock detector judges both the count difference of reference and
feedback and the phase window.

## Layout

The VCO core is the one drawn block (`doc/notes/vco_core-layout.md`). `layout/vco_core.tcl` places
the kit's device generators in Magic and draws every wire at coordinates it computes from the
sizes in `circuits/vco_core.spice`: the cross pair interdigitated A B B A at the top edge with the
coil ports on metal5, the tail DAC centred on the axis below it, both in substrate rings, and one
tile a bank bit in binary order with the n half mirroring the p half. `make layout` writes
`build/layout/vco_core.gds`, and `make extract` extracts it through signoff and merges the parallel
varactor fingers into m instances (`layout/merge_parallel.py`), which is the netlist every bench
simulates. `signoff/vco_core.toml` signs the core off alone, in the CI run above:

| Check | Result |
|---|---|
| LVS | matches; area 19,274 um2 (100.0 x 192.7 um), reported, not bound |
| pex | 3,038 fF of wiring capacitance, 359 and 355 fF of it on vco_p and vco_n |
| core_band_high | 4.414 GHz worst (ff) on the extracted core with the coil's pi model, against at least 4.10 |
| layout fault | bank bits 0 and 1 on each other's drive lanes (`tests/faults/vco_core_drive_lanes.patch`), caught by lvs |
| DRC | the kit's KLayout deck is clean; Magic's full rules mark licon.16 on each of the 660 fingers of the kit's cap_var_lvt generator, which a lone generator finger also gets, so it stands in `signoff/pending` as a tool row with `tests/test_layout_drc.py` in its place |

The extraction lowered the oscillator's gain, so the loop filter was re-centred on the measured
gain (C1 from 12 to 24 pF, `doc/notes/loop_filter-extracted-core.md`), and the tail DAC's unit
was widened by 1.2 for the start-up margin (`doc/notes/vco_core-startup-margin.md`).

![VCO core layout](doc/vco_core_layout.png)

The calibration logic is placed and routed by the kit's stock OpenROAD-flow-scripts on sky130hd
(`doc/notes/flow.md`). `flow/run.py` runs the flow with `flow/config.mk` and the SDC
`flow/pll_logic.sdc` (clk at 15.6 ns, fb at 7.0 ns, the Gray word's crossing bounded to one fb
period, a 5% derate), then times the routed block in one OpenROAD session a corner, the slow
Liberty (ss, 100 C, 1.60 V) alone and the fast (ff, -40 C, 1.95 V) alone, with the flow's SPEF.
Its bench `flow` in `signoff/pll.toml` gave, in the CI run below:

| Figure | Result |
|---|---|
| violations after routing (DRC, antenna, unrouted nets) | 0 (0, 0, 0) |
| setup slack, slow and fast | 0.741 and 5.095 ns |
| hold slack, slow and fast | 0.334 and 0.169 ns |
| cells, without fill and tap cells | 1,548, of which 249 flip-flops |
| cell area and die | 16,057 um2 in a die of 187.1 x 187.1 um (35,005 um2) |
| power | 1.81 mW (slow) and 2.63 mW (fast), report_power with OpenSTA's default activity at the SDC's clock rates, so high |
| wall and CPU time | 220 s and 303 s on 2 cores |

The SPEF is the flow's single extraction, so neither corner is timed at its own RC extreme. Magic's
DRC and LVS are not run on the routed logic; the router's DRC count and the antenna check stand in.
The routed netlist runs the logic bench's 41 cases and its reset test again with the kit's
functional cell models (`make logic-gates`, outside CI): all pass, with no unknown output
(`doc/notes/logic-gate-level.md`).

![Routed logic](doc/logic_layout.png)

## Results

The verdicts, counts and every row below come from one `.ci/run` on a clean clone of commit
cb82a28 with an empty HOME (43.8 minutes on 8 cores, 204.0 CPU-minutes in all, nothing else
running; the run of 36e65aa an hour earlier gave the same rows), which ran the unit tests, `signoff run signoff/vco_core.toml` and `signoff run
signoff/pll.toml`. Every bench that holds the VCO core simulates its extracted netlist
(`build/extracted_merged/vco_core.spice`); every other block is its schematic. The corners are tt
(1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low); the
crossing rows add ss at -40 C (slow and cold) and ff at 125 C and 1.71 V (fast, hot and low). The
verdict of both runs is SIGNOFF OPEN: every failure stands in `signoff/pending`. In the PLL run 67
of 72 spec items pass, the five open are offset_supply, start_settle_slow_cold, temperature_hold,
vctrl_excursion and track_step_error, and the four faults are caught. The datasheet
(`doc/datasheet.md`) is generated from the same two run folders and holds every row of that run.

The closed loop is judged by the two-run method of the specification in CI. The settling run
keeps the phase detector, pump, filter and bandgap on transistors with a behavioural oscillator and
divider fitted to that run's own calibration at the corner, and ten reference cycles on transistors
alone (with the extracted core), started in lock, give the count, the sign of the correction and
the power. The open run before them gives the oscillator's frequency at the calibrated lock
voltage, which must sit within 1 MHz of the calibration (row osc_calibration_offset: -0.80 to
-0.10 MHz over the six runs). Each figure names its run in the bench's log. The whole transistor
loop is `make loop` (tt) and `make loop-corners` (every corner), outside CI because a run costs 18
to 36 CPU-minutes here (`doc/notes/loop-corners.md`). On the extracted core without the node
shunt the whole loop at tt and 125 MHz (`make loop` on the clean clone of commit cb82a28, after its CI run) locks to 48.7 ps
after 87 cycles, with a slope of 0.67 ps a cycle, 13.2 mW, and the model within 16.7% of it,
in 1473 CPU-seconds (24.6 minutes, alone on the machine); added to
CI it would take the run far past its Sign-off cost, so lock_typical stays on the two-run method.
Both make targets run the benches through `benches/loop_whole.toml` (patience = 4), so a whole-loop
run may take 120 minutes, while the CI runs of the loop and bypass benches time out at 30. At the
other corners (`make loop-corners`, before the pump-charge deck's change) it locked to 32 to 61
ps, but ss at 128 MHz stopped on a time step, tt at 122 MHz passed its bench time-out on a loaded
machine, and ff at 128 MHz counted one cycle wrong once.

The model rows are estimates of the loop model (`model/loop_model.py`), fitted at each corner to
block simulations that the model bench makes in its own run, with the extracted core. Random
jitter and phase noise are estimates from device noise and simulated sensitivities, with the
reference taken as noiseless.

| Row | Limit | Worst | Where | Range | Bench | Source |
|---|---|---|---|---|---|---|
| core_band_high (vco_core.toml) | at least 4.10 GHz | 4.412 GHz | ff | | core | extracted core |
| band_low | at most 3.90 GHz | 3.791 GHz | ss | 3.700 to 3.791 | vco | extracted core |
| band_high | at least 4.10 GHz | 4.412 GHz | ff | 4.412 to 4.476 | vco | extracted core |
| band_overlap | at least 25% | 94.8% | ss | 94.8 to 106.3 | vco | extracted core |
| band_overlap_typical | at least 25% | 100.5% | tt | | vco | extracted core |
| band_reach | at least 0.8 step | 0.934 step | ss | 0.934 to 1.038 | vco | extracted core |
| kvco_ratio | at most 1.4 | 1.180 | tt | 1.158 to 1.180 | vco | extracted core |
| push_vreg | at most 30 MHz/V | 20.1 MHz/V | ss | 0.11 to 20.1 | vco | extracted core |
| push_bank | at most 3 MHz/V | 0.43 MHz/V | ff | 0.18 to 0.43 | vco | extracted core |
| push_bank_fast_hot_low | at most 3 MHz/V | 1.80 MHz/V | ff, 125 C, 1.71 V | | push | extracted core |
| startup_margin | at least 3 | 3.14 | ss | 3.14 to 4.73 | vco | extracted core |
| amp_top_margin (Q = 10) | at least 0 mV | 290 mV | ff | 290 to 295 | amplitude | extracted core |
| amp_top_margin_bypass | at least 0 mV | 321 mV | ss | 321 to 336 | amplitude | extracted core |
| bypass_stress | at most 1.98 V | 1.35 V | ff | 1.21 to 1.35 | amplitude | extracted core |
| supply_pushing | at most 0.6 MHz/V | 0.213 MHz/V | tt | | supply | extracted core |
| start_settle | at most 3.0 us | 2.52 us | ss | 1.70 to 2.52 | startup | extracted core |
| start_settle_fast_hot_low | at most 3.0 us | 1.41 us | ff, 125 C, 1.71 V | | startup | extracted core |
| start_settle_slow_cold | at most 3.0 us | **missed**, no value | ss, -40 C | | startup | extracted core, pending |
| static_phase_error | at most 50 ps | 31.0 ps | ss, 0.5 V, sample 7 | 0.25 to 31.0 (90 runs) | pump | schematic |
| offset_supply | within 25 fs/mV | **-47.8 fs/mV** | ss, 1.3 V, sample 4 | -47.8 to 8.8 (30 runs) | pump | schematic, pending |
| fb_sensitivity | at most 20 fs/mV | 16.9 fs/mV | ss | 0.95 to 16.9 | divider | schematic |
| fb_vreg_sensitivity | at most 1300 fs/mV | 1169 fs/mV | ss | 740 to 1169 | divider | schematic |
| divider_count_slow_cold | at least 1 edge | 1 | ss, -40 C, vreg held at 1.35 V by a source, 4.0 GHz sine from a source | | divider | schematic |
| feedback_count_slow_cold | 1 | 1 | ss, -40 C, vreg held at the regulator's lowest output after START (1.288 V) and 4% below | | feedback | schematic |
| ldo_psrr | at least 30 dB | 44.9 dB | ff | 44.9 to 47.3 | ldo | schematic |
| ldo_psrr_fb | at least 42 dB | 44.9 dB | ff | 44.9 to 47.3 | ldo | schematic |
| ldo_psrr_fb_slow_cold | at least 42 dB | 44.5 dB | ss, -40 C | | ldo | schematic |
| ldo_dropout | at most 0.20 V | 0.112 V | ff | 0.050 to 0.112 | ldo | schematic |
| ldo_dropout_slow_cold | at most 0.20 V | 0.191 V | ss, -40 C | | ldo | schematic |
| buffer_swing | at least 300 mV | 324 mV | ss | 324 to 441 | detect | schematic |
| buffer_current | at most 3 mA | 2.82 mA | ff | 1.65 to 2.82 | detect | schematic |
| detect_settle | at most 100 ns | 8.6 ns | ss | 7.0 to 8.6 | detect | schematic |
| lock_window thresholds | 500 to 2500 ps | 688 ps | ff | 688 to 1516 | lockwin | schematic |
| reference_spur | at most -40 dBc | -80.1 dBc | ss | -84.2 to -80.1 | model | model, extracted core |
| bandwidth | 1.2 to 3.0 MHz | 1.358 MHz | ss | 1.358 to 1.998 | model | model, extracted core |
| phase_margin | at least 55 deg | 57.8 deg | ss | 57.8 to 58.1 | model | model, extracted core |
| jitter | at most 1.5 ps | 0.73 ps | tt | 0.61 (ff) to 0.93 (ss) printed | model | model, extracted core |
| supply_jitter | at most 4 ps | 0.65 ps | ss | 0.33 to 0.65 | model | model, extracted core |
| cold_start | at most 40 us | 30.4 us | tt | 28.5 to 30.4 | model | model with the RTL, extracted core |
| temperature_hold | 0 cycles | **1358** | ff | 0 (ss) to 1358 | model | model with the RTL, extracted core, pending |
| vctrl_excursion | 0.5 to 1.3 V | **1.53 V** | ff | 0.590 to 1.530 | model | model with the RTL, extracted core, pending |
| track_step_error | at most 100 ps | **1401 ps** | ff | 946 to 1401 | model | model with the RTL, extracted core, pending |
| amp_temperature_drift | at most 3% | 1.16% | ff | 0.46 to 1.16 | temperature | extracted core |
| amp_top_margin_temperature | at least 0 mV | 244.8 mV | ss | 244.8 to 290.4 | temperature | extracted core |
| startup_margin_temperature | at least 3 | 3.14 | ss | 3.14 to 3.69 | temperature | extracted core |
| vctrl_window_high, vctrl_window_low | 1.15 to 1.25 V, 0.55 to 0.65 V | 1.20 V, 0.60 V | | | vctrlwin | schematic |
| phase_noise (stretch) | at most -110 dBc/Hz | -115.4 dBc/Hz | tt | -110.9 (ff) to -115.4 (tt) printed | model | model, extracted core |
| osc_calibration_offset | within 1 MHz | -0.80 MHz | ss, 128 MHz | -0.80 to -0.10 (6 runs) | loop | open run, transistors, extracted core |
| lock_typical | at most 100 ps | 25.5 ps | tt, 125 MHz | | loop | settling run |
| start_typical | at least 500 ps | 678 ps | tt, 125 MHz | | loop | settling run |
| count_typical | 0 | 0 | tt, 125 MHz | | loop | ten cycles on transistors, extracted core |
| sign_typical | 1 | 1 | tt, 125 MHz | | loop | ten cycles on transistors, extracted core |
| lock | at most 100 ps | 66.9 ps | ss, 122 MHz | 6.3 to 66.9 (6 runs) | loop | settling run |
| start | at least 500 ps | 666 ps | ss, 128 MHz | 666 to 697 (6 runs) | loop | settling run |
| count | 0 | 0 | every run | | loop | ten cycles on transistors, extracted core |
| sign | 1 | 1 | every run | | loop | ten cycles on transistors, extracted core |
| model_agreement | at most 20% | 11.26% | tt, 128 MHz | 5.94 to 11.26 (6 runs) | loop | model against the settling run |
| lock_bypassed | at most 100 ps | 10.5 ps | tt, 125 MHz | | bypass | settling run |
| power | at most 36 mW | 13.2 mW | tt, 125 MHz | | loop | ten cycles on transistors, extracted core |
| power_stretch | at most 20 mW | 13.2 mW | tt, 125 MHz | | loop | ten cycles on transistors, extracted core |
| logic_bench | 0 failures | 0 | 48 cases | | logic | RTL in Icarus around the model |
| logic_cases | at least 5 | 48 | | | logic | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | | logic | RTL in Icarus |
| logic_railed | 0 failures | 0 | | | logic | RTL in Icarus around the model |
| flow_violations | 0 | 0 | slow and fast | | flow | routed logic |
| setup_slack | at least 0 ns | 0.756 ns | slow | | flow | routed logic, 5% derate |
| hold_slack | at least 0 ns | 0.166 ns | fast | | flow | routed logic, 5% derate |

The jitter at tt is mostly the pump's (0.69 ps of 0.74), and the supply jitter adds the buffer,
bias, feedback-edge and regulator paths with their phases (`doc/supply-jitter-budget.md`). The lock
slope over the last 20 cycles of the settling runs is -0.16 to 0.40 ps a cycle (0.39 in bypass).
In bypass at ff and the trimmed amplitude the largest terminal voltage of the core is 1.35 V
(row bypass_stress). At trim 31, which START and TRIM0 drive, the swing is larger, and no row
bounds it.

The plots are `doc/tuning_tt.png` (vco bench of the CI run of 36e65aa, tt, extracted core), `doc/lock_tt.png` (whole
transistor loop, tt, 125 MHz, extracted core, `make loop` on the clean clone of commit cb82a28),
`doc/vco_core_layout.png` (`make layout-plot`), `doc/logic_layout.png` (`make flow-plot` on the
routed logic of the CI run of 36e65aa), `doc/phase_noise_tt.png` (phase noise by source, model bench, tt) and
`doc/cold_start_tt.png` (the logic's states and the model's frequency in a cold start, tt), both
drawn by the model bench at commit 834f1e0, before the later circuit changes, `doc/temperature_tt.png`
(a ramp from -40 to 125 C after calibration at -40 C, tt, 122 MHz, model bench of the CI run of 36e65aa) and `doc/design_space.png` (the valid region of varactor capacitance against cross-pair
width, by `model/design_space.py`).

Known weaknesses, each with its note in `doc/notes/` or `doc/attempts/`:

- The pump's null offset moves up to -47.8 fs per mV of vdd18 at ss for two of ten mismatch
  samples, against 25 in the budget, because the up source has little headroom at ss and 1.3 V
  (`charge_pump-supply-offset.md`, `doc/attempts/offset_supply-*.md`).
- At slow and cold (ss, -40 C, 1.71 V) the regulator has not started when START ends, so row
  start_settle_slow_cold is not met (`startup-slow-cold.md`, `doc/attempts/start_settle_slow_cold-*.md`).
- The tank drifts 28 to 50 MHz from -40 to 125 C after calibration (model bench), and band tracking
  in LOCKED steps the band, but the bank driver switches a band in about 100 ns, so a step costs
  0.7 to 1.4 ns of phase error and can lower locked for a few microseconds; the slowed driver did
  not land in three attempts (`band-tracking.md`, `doc/attempts/bank_slew-*.md`).
- The logic's timing uses the flow's single SPEF at both corners, not max RC at slow and min RC at
  fast (`flow.md`).
- The retimed feedback edge moves about 1 ps per mV of vreg, so the feedback path's supply share
  rests on the regulator's rejection at 1 MHz, which is 43.8 to 45.8 dB at the crossings against
  the 42 dB that share needs (`fb_retime-vreg-sensitivity.md`, `ldo-fast-hot-low.md`).
- The frequency falls about 280 MHz per volt of tank amplitude, so the calibration trims before
  it searches the bands (`vco_core-amplitude-to-frequency.md`).
- The ldo's output noise at 100 kHz is above its budget of 100 nV/rtHz (`ldo-noise.md`); the
  model bench puts its share of the jitter under 0.01 ps at tt.
- The loop model differed from the whole transistor loop by 14 to 24% in `make loop-corners`
  (before the pump-charge deck's change), above the 20% that it meets against the settling run of
  CI at ss and 122 MHz; at tt and 125 MHz after the change it is 17.8% (`loop-corners.md`).
- The design-space method predicts every figure of the vco and amplitude benches at tt within 5%
  except the least band overlap (94.2% against 100.7%) (`model-design-space.md`,
  `doc/attempts/design_space_overlap-*.md`).

## Release

`make release` runs `signoff run --release` on both configurations. Both were run to the end on a
built clean clone of commit be8cc2e, before the crossing changes of commit 7290acc, with the environment's
interpreter first on PATH (`doc/notes/release-run-path.md`). The PLL's run took 37.4 minutes on 8
cores, beside other simulations, and 139 CPU-minutes. Both end SIGNOFF FAIL, on the items that
stand in `signoff/pending` and on nothing else. In the PLL run 58 of 60 spec items pass and the
three faults are caught.

| Configuration | Verdict | Open item | Reason |
|---|---|---|---|
| vco_core.toml | SIGNOFF FAIL | drc, licon.16 on the 660 varactor fingers | a tool row: Magic's full rules mark every finger of the kit's own cap_var_lvt generator, and a lone generator finger gets the same mark; the kit's KLayout deck passes the cell, and `tests/test_layout_drc.py` stands in |
| pll.toml | SIGNOFF FAIL | spec, offset_supply (-47.8 fs/mV against 25) and start_settle_slow_cold (no value); not rerun since, so temperature_hold, vctrl_excursion and track_step_error would add to it | see `signoff/pending` and `doc/attempts/` |

## CPU time

| Bench | Runs in CI | Time here | Note |
|---|---|---|---|
| loop (two-run method) | 7 | 53.2 min | up to 528 s a run |
| model | 3 | 29.6 min | up to 619 s a run, with the temperature ramps |
| pump | 90 | 21.4 min | 10 mismatch samples at 3 control voltages and 3 corners |
| vco, amplitude and temperature | 3, 3 and 3 | 27.1 min | |
| supply | 1 | 14.4 min | tt only; the longest single run |
| flow | 1 | 5.4 min | wall time of a run on two cores |
| detect, divider, feedback, ldo, lockwin, vctrlwin, startup, push, logic, bypass | | 29.7 min | with the crossing rows at ss, -40 C and ff, 125 C, 1.71 V; feedback 3.0 min |
| core (vco_core.toml) | 3 | 0.3 min | |
| faults | 5 | 17.6 min | the vco and model benches at tt, the logic bench twice, and lvs of the core |

The whole CI run of cb82a28 took 204.0 CPU-minutes and 43.8 minutes on 8 cores, alone on the
machine, where the kit's plain `.lib` call took 17.5 s of CPU just after it. That is above
the Sign-off cost of the plan (25 minutes and 120 CPU-minutes) (`doc/notes/cpu-time-ci.md`), and
so are the supply run (863 s) and the model run at tt (619 s) against 10 minutes a run, and the
faults that rerun the model bench (9.7 minutes) and the vco bench (4.4) against 3; the item
stands in `signoff/pending` as signoff_cost.
The time of a run is read from its run folder (first file to last); every ngspice run has one
thread, so on a machine with no other load it is close to the run's CPU time.

## Getting started

The project needs the `signoff` command, the project's sign-off tool, with ngspice, Icarus
Verilog, yosys, Magic, make, Python 3 and the SKY130 kit under `PDK_ROOT`; cocotb comes from
`requirements.txt`. The last line that `signoff` prints decides: only SIGNOFF
PASS is signed off, and SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine these two commands do all the set-up:

```
make loop     # the whole closed loop at tt on transistors, with doc/lock_tt.png
make test     # unit tests, then signoff run on signoff/vco_core.toml and signoff/pll.toml
```

Both create the Python environment in `.venv` from `requirements.txt` on first use. Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=vco CORNER=ss` | one bench at one corner (vco, amplitude, supply, startup, pump, divider, feedback, ldo, detect, lockwin, model, loop, bypass, and flow and logic, which have no corner) |
| `make bypass` | the closed loop at tt with the regulator bypassed, two-run method |
| `make logic` | the logic's cocotb bench and reset test |
| `make rtl` | yosys reads the logic, and fails on a latch or a warning |
| `make plots` | the vco and amplitude benches and the model bench at tt, with the tuning, phase-noise, cold-start and design-space plots |
| `make loop-corners` | the whole transistor loop at every corner and reference, outside CI (about 3.4 CPU-hours, JOBS runs at a time) |
| `make crossings` | each block's shortest bench at the crossings, outside CI |
| `make tests` | the unit tests of the measurement code, the model and the logic's helpers |
| `make layout` | Magic draws the VCO core into build/layout/vco_core.gds |
| `make extract` | signoff extracts the core, and the parallel fingers are merged into build/extracted_merged |
| `make layout-plot` | doc/vco_core_layout.png from the built GDS |
| `make flow` | the logic through the kit's stock OpenROAD flow into build/flow, timed at the slow and fast corners with a 5% derate |
| `make flow-plot` | doc/logic_layout.png from the routed logic's GDS |
| `make logic-gates` | the logic bench's cases and reset test on the routed netlist with the kit's cell models, outside CI (`doc/notes/logic-gate-level.md`) |
| `make datasheet` | doc/datasheet.md from the run folders of `make signoff` |
| `make signoff` | `signoff run` on signoff/vco_core.toml (the drawn core alone) and on signoff/pll.toml (every row at every corner) |
| `make release` | `signoff run --release` on both configurations, with the environment's interpreter on PATH as the benches need it |

`signoff/pending` lists every row that is not met yet, with its reason and best figure, and every
part of the specification that is not built yet.
