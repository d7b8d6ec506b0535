{{generated}}
# squall-lc datasheet

squall-lc is a 4 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the transmit clock of a 4 Gb/s serial lane. It multiplies a reference of 122 to 128 MHz by N = 32 into 3.904 to 4.096 GHz with a loop bandwidth near 2 MHz. A tristate phase detector drives a current-steering charge pump into a passive second-order filter.

The oscillator is an NMOS-only LC VCO with two analog varactor pairs on vctrl and a 4-bit bank of MOS varactor pairs driven to the rails. The VCO core and the CML divide-by-2 run from vreg, 1.35 V from the IP's own low-dropout regulator, which can be bypassed. The coil is a pi model with a Q of 10 to 12 and lies outside every drawn cell. Calibration logic in SystemVerilog, clocked at 62.5 MHz, starts the blocks, trims the tail current until the amplitude comparator trips, searches the band by frequency count and watches lock.

The supply is 1.8 V within 5% over -40 to 125 C. Every figure below names the run that made it. The runs are {{sources}}. The corners are {{corners}}.

{{partial}}## Pins

The analog top level is `circuits/pll.spice` and the logic's top is `rtl/pll_logic.sv`. The pins marked internal join the two inside the IP.

{{pins}}

The logic's `clk` must be the reference divided by 2, made by one flip-flop beside the reference buffer, so that every edge of `clk` falls on a reference edge. `fb` clocks a counter of its own in the logic, and `amp_low` and `phase_wide` enter through two-flop synchronisers.

## Operation

After reset every output of the logic is at its OFF value: en, start, pump_en and rst_b low, preset high, band 8 and trim 31. Writing 1 to enable starts the sequence below. It ends in LOCKED with `locked` high, or in FAIL with `cal_fail` high. Clearing enable takes every state back to OFF and clears both flags.

In LOCKED the logic compares the count difference of reference and feedback every cycle and watches the phase window. A wide phase lowers `locked` at once, and it rises again at the end of the first window without one. A count that moves by 2 starts a new band search. If the feedback stops for 8 cycles once lock is lost (a supply event), the sequence starts again from START with no write to enable, and START waits for the feedback to return. amp_low while locked sets a status bit and leaves the state LOCKED.

In LOCKED the logic also keeps vctrl inside its range as the die's temperature moves. The band is chosen once, at whatever temperature the chip starts, and the tank drifts by about one band step from -40 to 125 C. A window comparator on vctrl reports it above 1.2 V or below 0.6 V, and once either holds for 1 µs the logic steps the band by one towards the middle of the range. A step is followed by 65.5 µs in which the window is ignored. The bank driver switches a band in about 100 ns, so a step costs 0.7 to 1.4 ns of phase error at the detector (row track_step_error, not met), which can pass the phase window and lower `locked` for a few microseconds (row temperature_hold, not met). A step past band 0 or band 15 is not made and sets the band-limit status bit. The rows temperature_hold, vctrl_excursion and track_step_error give the model's ramps from -40 to 125 C after calibration at -40 C and back after calibration at 125 C.

Four bits of the control register change the normal mode:

- ldo_bypass turns on a PMOS switch of about 8 ohm from vdd18 to vreg, so the VCO and the CML divider run from the rail. The loop is measured in this mode (row lock_bypassed). At the trimmed amplitude the core's device voltages stay within the thin-oxide limit (row bypass_stress); at trim 31, which START and TRIM0 drive, the swing is larger, and no row bounds it.
- manual band makes SEARCH and RECOUNT pass at once and drives the band of the override register.
- manual trim makes TRIM0 and TRIM pass at once and drives the trim of the override register.
- tracking off stops the band steps in LOCKED, so the loop then holds lock only over the drift that its control range covers.

The mode bits and the override register are taken when a state is entered, so a write never changes band or trim inside a count window.

## Registers

A write lands on the rising edge of `clk` with `bus_write_enable` high, and a read returns the addressed word one cycle later. Unused bits read as 0.

{{registers}}

## Start-up

The sequencer counts logic cycles of 62.5 MHz at a 125 MHz reference, and every time scales with the reference (2.5% longer at 122 MHz). A count takes 128 logic cycles, so 256 feedback edges are on target, after 16 cycles for the band to settle.

{{states}}

START must outlast the settling of the regulator and the bias nodes, and the whole cold start must end within the specification's 40 us:

{{timing}}

## Results

Rows come from the sign-off runs, the worst of every corner, condition and mismatch sample. Run names the bench and, for the closed loop, which run of the specification's two-run method made the figure: the settling run, with a behavioural oscillator and dividers fitted at the corner, or ten reference cycles on transistors alone. Model rows are estimates of the loop model fitted to block simulations at each corner, and random jitter and phase noise are estimates from device noise and simulated sensitivities, with the reference taken as noiseless. A row that the sign-off run fails and whose bench ran at its point without printing the figure is missed with no value: the deck voids the figure, as the startup bench does for a node still outside its 1% band at the end of its run. For divider_count_slow_cold and feedback_count_slow_cold the Where column names what their benches drive from ideal sources; every row of the divider bench holds vreg and the oscillator that way. In the netlist column, extracted core means that the VCO core is simulated from its extracted layout and every other block from its schematic. Stretch rows gate nothing.

{{rows}}

Rows not met, with the reason that `signoff/pending` gives:

{{unmet}}

## Power

Power at tt is taken from the vdd18 rail, as the current of each block bench times 1.8 V. Blocks on vreg draw their current from vdd18 through the regulator's pass device, so it is counted at 1.8 V. The analog total is the power row, measured on the whole transistor netlist, and the logic is not in that netlist.

{{power}}

## Area

Area is reported and not bound by the specification. The drawn VCO core and the logic after the flow are measured. Every other block is an estimate: the summed drawn area of its devices in `circuits/` (MOS W·L, MIM W·L, poly and diffusion resistor W·L and varactor W·L, each times m) times a layout factor of {{layout_factor}}. The factor is the drawn core's area over the summed area of its own devices. MIM capacitors are counted as placed over the MOS capacitors of the same block. Note that the regulator's 2 nF decoupling is a plain capacitor array, which packs much closer than the factor assumes, so its estimate is high (its netlist puts it near 0.22 mm2). The coil's area is not included.

{{area}}

Checks of the drawn core in its own run:

{{core_checks}}

## Noise and jitter

Every figure here is an estimate of the model bench at tt. Random jitter is integrated from 10 kHz to 40 MHz, and supply jitter is peak to peak for 20 mV of 1 MHz ripple on vdd18 with the regulator in use. Phase noise by source is only drawn (phase_noise_tt.png below), not printed.

{{noise}}

## Plots

The plots are drawn by their make targets, which run the benches again outside the sign-off runs.

{{plots}}

{{missing}}
