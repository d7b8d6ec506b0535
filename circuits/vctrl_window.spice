.subckt vctrl_window vctrl vbg en vctrl_high vctrl_low vdd18 vss

* vctrl sees the gates of xhigh_in and xlow_in alone, each 1 um2 and drained into a diode, so no
* Miller gain reaches it. Input capacitance at 1 MHz is about 2.2 fF at 0.9 V and at most 5.8 fF at
* a threshold over tt, ss, ff and the slow cold crossing (window_cin_ff, schematic).

* ENABLE
xen_p en_b en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS
* About 0.5 uA from the rail through 2.4 Mohm. Every tail and load below copies it, and en low
* pulls both bias gates to their rails.
xbias_on bias_top en_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long against leakage when off, still small beside the resistor
xbias_res bias_top nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=350   $ 2.4 Mohm, xhigh_po keeps it short
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, the unit of every nmos copy
xbias_n_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_p_copy pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA into the pmos diode
xbias_p pbias pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, the unit of every pmos copy
xbias_p_off pbias en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_nbias nbias vss 2f   $ wire
cwire_pbias pbias vss 2f   $ wire

* REFERENCE FOLLOWER
* The bandgap's output is about 83 kohm, so a five-transistor follower carries the divider's
* current. The divider takes 0.2 uA of the 1.4 uA tail, so the output device carries 0.6 uA
* against the input's 0.8 uA and is made narrower in that ratio. With equal widths the copy sat
* 13 mV under vbg.
xfollow_tail follow_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ three units, about 1.4 uA
xfollow_in follow_mirror vbg follow_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 um2 for offset
xfollow_out reference reference follow_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.88 ps=3.88   $ narrower by the divider's share, so both run at one density
xfollow_load follow_mirror follow_mirror vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8 um2, match over speed
xfollow_copy reference follow_mirror vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_comp reference vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 50 fF, dominant pole of the follower
cwire_reference reference vss 2f   $ wire

* DIVIDER
xdivider_top reference tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=440   $ 3 Mohm, 0.2 uA at 1.2 V
xdivider_bottom tap divider_foot vss sky130_fd_pr__res_xhigh_po w=0.35 l=440   $ same unit as the top
xdivider_on divider_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long against leakage when off, under 1 mV on at 0.2 uA
cwire_tap tap vss 2f   $ wire

* UPPER COMPARATOR
* An nmos pair, whose common mode near 1.2 V leaves the tail room at ss and 1.71 V. high_amp
* rises when vctrl passes vbg.
xhigh_tail high_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two units, 1 uA
xhigh_in high_diode vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 um2, offset against input capacitance, weak inversion for headroom
xhigh_ref high_amp vbg high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_load high_diode high_diode vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, low gm against offset
xhigh_copy high_amp high_diode vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_amp_off high_amp en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_high_amp high_amp vss 1f   $ wire

* UPPER HYSTERESIS
* A quarter of the tail joins high_amp while vctrl is above, so vctrl must fall about 20 mV
* under vbg to release it.
xhigh_hold_source high_hold pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ half a unit, 0.25 uA
xhigh_hold_switch high_amp high_stage high_hold vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UPPER GAIN STAGE
* The stage's device and current copy the load's, so it turns where high_amp equals high_diode.
xhigh_gain high_stage high_amp vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xhigh_copy
xhigh_sink high_stage nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit, the load's 0.5 uA
xhigh_stage_off high_stage en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ high when off, so both pmos of the output gate are off
cwire_high_stage high_stage vss 1f   $ wire

* LOWER COMPARATOR
* A pmos pair in its own n-well tied to the tail, whose common mode near 0.6 V leaves the nmos
* loads room at every corner. low_amp rises when vctrl passes the tap.
xlow_tail low_tail pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two units, 1 uA
xlow_in low_diode vctrl low_tail low_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 um2, offset against input capacitance, weak inversion for headroom
xlow_ref low_amp tap low_tail low_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_load low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, low gm against offset
xlow_copy low_amp low_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_amp_off low_amp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_low_amp low_amp vss 1f   $ wire

* LOWER HYSTERESIS
* An eighth of the tail leaves low_amp while vctrl is below, so vctrl must rise about 20 mV
* over the tap to release it.
xlow_hold_sink low_hold nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ a quarter unit, the pmos pair has less gm per current
xlow_hold_switch low_amp low_stage low_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOWER GAIN STAGE
xlow_gain low_stage low_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xlow_copy
xlow_source low_stage pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit, the load's 0.5 uA
xlow_stage_off low_stage en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_low_stage low_stage vss 1f   $ wire

* OUTPUTS
* vctrl_high is high_stage low and en high, vctrl_low is low_stage high and en high.
xhigh_nor_p1 high_nor en_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ min size, drives one flip-flop input
xhigh_nor_p2 vctrl_high high_stage high_nor vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nor_n1 vctrl_high en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_nor_n2 vctrl_high high_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_inv_p low_stage_b low_stage vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ min size
xlow_inv_n low_stage_b low_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_nor_p1 low_nor en_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as the upper output
xlow_nor_p2 vctrl_low low_stage_b low_nor vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlow_nor_n1 vctrl_low en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_nor_n2 vctrl_low low_stage_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_high vctrl_high vss 1f   $ wire
cwire_low vctrl_low vss 1f   $ wire

.ends vctrl_window
