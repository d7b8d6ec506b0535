* OSCILLATOR AND DIVIDERS OF THE SETTLING RUN
* Stands in for the oscillator, its loads and the divider chain in the settling run only, so the
* 4 GHz waveform is never simulated. The XSPICE oscillator integrates the phase at f(vctrl)/32 and
* places each fb edge at its exact time, which lets the run take long steps between edges. The
* deck writes the four models from the corner's own runs: fb_oscillator holds the fitted tuning
* curve divided by 32, fb_delay the divider delay, fb_edge the edge of the retimer's output.
* rst_b must rise while the oscillator's output is low, or the gate makes an fb edge of its own.
.subckt oscillator_divider_beh vctrl rst_b fb amp_low clk_out_p clk_out_n vdd18 vss c_vctrl=1f

* FEEDBACK
aoscillator vctrl count fb_oscillator
areset [rst_b] [run] fb_reset
agate [count run] counted fb_gate
adelay counted delayed fb_delay
aedge [delayed] [fb] fb_edge

* LOADS OF THE NETS IT REPLACES
* The analog varactors' wells are the loop's C2, so their capacitance at the lock voltage stays on vctrl.
cvctrl vctrl vss {c_vctrl}
ramp_low amp_low vss 1meg
rclk_p clk_out_p vdd18 1k
rclk_n clk_out_n vdd18 1k
.ends oscillator_divider_beh
