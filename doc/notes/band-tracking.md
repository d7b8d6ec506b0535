# Band tracking in lock

The band is chosen once, at whatever temperature the chip starts, and the lane then runs while the die moves anywhere in -40 to 125 C. The extracted tank drifts by about one band step over that range, and a calibration near 0.9 V leaves about 0.4 V of control range on either side. We keep vctrl inside its range with a window comparator on vctrl and band steps made by the logic in LOCKED.

## Choice

Two ways were open:

- (a) a window comparator on vctrl that makes the logic step the band by one towards the middle of the range, with the bank's drive slowed so that a step is slow against the loop and no bit moves ahead of another;
- (b) a slow second path that re-centres vctrl by driving one analog varactor pair from an integrator of vctrl less its middle.

We chose (a). The drawn core's analog varactors are two pairs on vctrl with offset biases, which is what holds kvco_ratio under 1.4. Driving one of them from an integrator halves the loop's Kvco, so the bandwidth and phase margin move and the pump would have to be doubled, and the core would have to be drawn and extracted again. A new pair outside the core adds fixed capacitance to the tank and moves every band. Option (a) leaves the core, the loop filter and the pump as they are and uses the bank and the logic that calibration already has. Its cost is in the bank driver, which must slow a step down in lock.

## Design

- `circuits/vctrl_window.spice` compares vctrl with a copy of vbg (1.2 V) in an NMOS pair and with vbg/2 (0.6 V) in a PMOS pair, with about 20 mV of hysteresis. vctrl sees only two gates (at most 5.8 fF) and the cell draws 4.2 to 6.3 µA (bench `vctrlwin`, schematic, doc/notes/vctrl_window.md).
- The logic synchronises both outputs, and in LOCKED with locked high it steps the band by one once an output has held for 64 cycles (1 µs): vctrl_high lowers the code, vctrl_low raises it. The window is then ignored for 4096 cycles (65.5 µs). A step past band 0 or 15 sets the band-limit status bit, and bit 4 of the control register turns tracking off (doc/logic.md).
- The tail reference follows the tank loss rather than absolute temperature, so the trimmed amplitude moves by 0.5 to 1.2% from -40 to 125 C and no longer adds to the drift (doc/notes/vco_bias-temperature.md).

## Slow step

A type-II loop of about 1.9 MHz bandwidth follows a frequency ramp of rate R with a phase error near R/(f·ωn²), about R/(4 GHz · 2.8e13 s⁻²). A step of one band (about 46 MHz) must therefore take 10 µs or more to stay under 100 ps, and a step from 7 to 8 turns every bit over, so a rising bit that runs ahead of the falling ones adds up to 7 units for as long as it leads.

The slowed bank driver did not land. Attempts 1 to 3 (doc/attempts/bank_slew-1.md to -3.md, doc/notes/bank_driver-slow-step.md) met the slew, mirror and sag figures on their own bench, but with megohm resistors on the drives the push bench's operating point at tt, 125 C and 1.71 V overflows the kit varactor's cosh, and signoff rejects the run. The bank driver is therefore unchanged, and in lock it switches a band in about 100 ns as in calibration.

## Model

The model bench measures, at its corner, the lock band at the calibrated trim over 0.5, 0.9 and 1.3 V at -40, 27 and 125 C (nine short oscillator runs on the vco bench's fixture, with the temperature set by the simulator's option), and prints the drift in MHz and in volts of vctrl. It also measures the window's thresholds with the real bandgap, the four drives over a step from band 7 to 8 and back with the core's varactors as load, and the share of a bit's capacitance against its drive level from the running tank.

The edge-by-edge model then adds, to every band, the drift at 0.9 V as a quadratic in temperature, and while preset is low it replaces a band change by the difference of the band frequencies at the effective code and at the new code, where the effective code sums each bit's share of its capacitance over the step. Six ramps run with the logic in Icarus under cocotb: calibration at -40 C and a ramp to 125 C, and calibration at 125 C and a ramp to -40 C, at 122, 125 and 128 MHz. A ramp takes 60 µs, far faster than a die heats and far slower than the loop (its drift of 50 MHz at most costs about 7 ps of tracking error), and runs on for 5 µs.

## Results

The model bench at each corner in the CI run of 7f54a34 (model with the extracted core) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| drift of the lock band from -40 to 125 C at 0.9 V | -38.3 MHz | -28.4 MHz | -49.8 MHz |
| the same in vctrl | -0.40 V | -0.31 V | -0.49 V |
| drift against the room beside the lock (plan 0.6) | 1.03 to 2.01 | 0.95 to 1.01 | 1.30 to 2.47 |
| band steps over six ramps | 5 | 3 | 5 |
| largest phase error in a step | 1085 ps | 946 ps | 1401 ps |
| reference cycles with locked clear | 570 | 0 | 1358 |
| vctrl over the ramps | 0.594 to 1.242 V | 0.592 to 1.198 V | 0.590 to 1.530 V |

The drift is about the whole room beside the lock or more at every corner, against the 0.6 that the plan allows without tracking, so tracking is needed. It keeps vctrl inside 0.5 to 1.3 V except for the moment of a step at ff. Every step costs 0.7 to 1.4 ns of phase error, because the bank driver switches in about 100 ns and its bits race (the effective code passes its end by up to 6.5 units of bit 0 for tens of ns). Where that passes the phase window, locked falls for a few microseconds while the state stays LOCKED. The rows track_step_error, temperature_hold and vctrl_excursion stand in signoff/pending until a slowed bank driver lands.

The model's phase window sets at 1 ns, as in the cold start, while the lock_window cell sets at 0.69 ns at ff and 1.5 ns at ss (bench lockwin), so the ff figure of temperature_hold is, if anything, low.

The logic bench runs the same two ramps at its design values with a design slew of 8 µs on every bit and gets one step in each, 40 ps of phase error and no cycle with locked clear (cases temperature_ramp_-40 and temperature_ramp_+125). That is the figure the slowed driver would have to reach.
