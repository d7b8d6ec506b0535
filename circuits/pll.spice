* PLL TOP LEVEL
* Included by the loop decks; not a signoff cell. The calibration logic in rtl/ drives band, trim,
* en, start, bypass, preset, pump_en, rst_b and lock_clear, and reads amp_low, phase_wide, vctrl_high
* and vctrl_low; the loop decks drive them as bench stimuli.

.subckt pll ref clk_out_p clk_out_n amp_low vctrl fb
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en start bypass preset pump_en rst_b vdd18 vss lock_clear phase_wide vctrl_high vctrl_low

* REFERENCES AND REGULATOR
xbandgap vbg en vdd18 vss bandgap
xbias iref_tail iref_string en vdd18 vss beta_bias
xldo vreg vbg en start bypass vdd18 vss ldo

* PHASE DETECTOR, PUMP, FILTER
xpfd ref fb up up_b dn dn_b vdd18 vss pfd
xpump up up_b dn dn_b vctrl vbg preset pump_en vdd18 vss charge_pump
xfilter vctrl vss loop_filter
xwindow up dn lock_clear phase_wide vdd18 vss lock_window
xvctrl_window vctrl vbg en vctrl_high vctrl_low vdd18 vss vctrl_window

* OSCILLATOR
xcoil vco_p vco_n vreg coil
xcore vco_p vco_n vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 dac_gate bias_high bias_low bias_bank vss vco_core
xvco_bias vreg iref_tail iref_string start dac_gate bias_high bias_low bias_bank drive0 drive1 drive2 drive3 vdd18 vss vco_bias
xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18 vss bank_driver
xpeak vco_p vco_n vpeak vthresh vbg vreg vdd18 vss peak_detector
xcomparator vpeak vthresh amp_low vdd18 vss amp_comparator

* FEEDBACK DIVIDER
xdiv2 vco_p vco_n i_p i_n q_p q_n vreg vss cml_div2
xtocmos i_p i_n clk2g vdd18 vss cml_to_cmos
xtspc1 clk2g c1g vdd18 vss tspc_div2
xtspc2 c1g c500 vdd18 vss tspc_div2
xdiv4 c500 div4 rst_b vdd18 vss cmos_div4
xretime div4 c500 c1g q_p q_n fb vreg vdd18 vss fb_retime

* OUTPUT
xbuffer vco_p vco_n clk_out_p clk_out_n start vdd18 vss cml_buffer

* WIRE LOADS
* Estimated at 0.1 fF/um of metal 2 to 4 over substrate, from the planned floor plan.
cw_vco_p vco_p vss 6f      $ 60 um tank to divider, buffer and detector
cw_vco_n vco_n vss 6f      $ 60 um
cw_vctrl vctrl vss 8f      $ 80 um pump to varactor
cw_fb fb vss 10f           $ 100 um retimer to pfd
cw_ref ref vss 10f         $ 100 um pad to pfd
cw_vbg vbg vss 15f         $ 150 um bandgap to regulator and pump
cw_iref iref_tail vss 10f  $ 100 um bias to tail
cw_string iref_string vss 10f  $ 100 um bias to varactor string
cw_q_p q_p vss 3f          $ 30 um CML /2 to retimer
cw_q_n q_n vss 3f          $ 30 um
cw_clk2g clk2g vss 3f      $ 30 um
cw_phase_wide phase_wide vss 10f  $ 100 um lock window to the logic
cw_lock_clear lock_clear vss 10f  $ 100 um logic to the lock window
cw_vctrl_high vctrl_high vss 10f  $ 100 um vctrl window to the logic
cw_vctrl_low vctrl_low vss 10f    $ 100 um
.ends pll
