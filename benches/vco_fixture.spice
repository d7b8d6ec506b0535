.param qfix_set=0 kick_amp=5m

* SUPPLIES
* vreg is held at its nominal 1.35 V, and the bank drivers get their own copy of the
* rail so that its pushing can be stepped alone.
vdd18 vdd18 0 {vdd}
vdd18_bank vdd18_bank 0 {vdd}
vreg vreg 0 1.35
vsense_ct vreg coil_ct 0

* CONTROL VOLTAGE
* A 1 Mohm pump stand-in charges the real loop filter, so vctrl is a DC level with
* the filter's impedance at the tank frequency.
vctrl_set vctrl_src 0 0.9
rpump vctrl_src vctrl 1meg
xfilter vctrl 0 loop_filter

* LOGIC INPUTS
ven en 0 {vdd}
vstart start 0 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vband3 band3 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}

* OSCILLATOR
xbandgap vbg en vdd18 0 bandgap
xbias iref_tail iref_string en vdd18 0 beta_bias
xcoil vco_p vco_n coil_ct coil qfix={qfix_set}
xcore vco_p vco_n vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 dac_gate bias_high bias_low bias_bank 0 vco_core
xvco_bias coil_ct iref_tail iref_string start dac_gate bias_high bias_low bias_bank drive0 drive1 drive2 drive3 vdd18 0 vco_bias
xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18_bank 0 bank_driver

* LOADS
xdivider vco_p vco_n i_p i_n q_p q_n vreg 0 cml_div2
xbuffer vco_p vco_n clk_out_p clk_out_n start vdd18 0 cml_buffer
xretimer clk_out_p clk_out_n vdd18 0 retimer_load
xdetector vco_p vco_n vpeak vthresh vbg vreg vdd18 0 peak_detector
xcomparator vpeak vthresh amp_low vdd18 0 amp_comparator
.include $ROOT/benches/retimer_load.spice

* OPERATING POINT
* The first Newton iterate can lift the varactor bias nets far enough for the kit varactor's
* cosh to overflow (bias_high near 110 V at ff, -40 C, 1.89 V and high passives), so the op
* starts them near their settled values. The settled op is the same with or without them.
.nodeset v(bias_high)=1.5 v(bias_bank)=1.15 v(bias_low)=0.75 v(dac_gate)=0.65 v(iref_string)=1.5

* WIRE LOADS
cw_vco_p vco_p 0 6f      $ wire, tank to divider, buffer and detector
cw_vco_n vco_n 0 6f      $ wire
cw_vctrl vctrl 0 8f      $ wire
cw_iref iref_tail 0 10f  $ wire
cw_vbg vbg 0 15f         $ wire
cw_string iref_string 0 10f  $ wire

* START
* A short current pulse into one side starts the tank.
ikick vco_p 0 pulse(0 {kick_amp} 0.1n 20p 20p 0.1n 1)
