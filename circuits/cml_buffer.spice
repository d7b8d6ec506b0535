.subckt cml_buffer in_p in_n out_p out_n start vdd18 vss

* INPUT COUPLING
xcouple_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 150 fF against about 8 fF of follower gate
xcouple_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cwire_in_p in_p vss 2f   $ wire
cwire_in_n in_n vss 2f   $ wire
xgate_bias_p gate_p input_bias vss sky130_fd_pr__res_high_po w=0.5 l=73.8   $ 50k, corner near 20 MHz
xgate_bias_n gate_n input_bias vss sky130_fd_pr__res_high_po w=0.5 l=73.8

* START SWITCH DRIVE
xstart_inv_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_inv_p start_b start vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT BIAS
* The divider follows the rail, so the bias is filtered to a corner near 20 kHz, and start
* shorts the filter resistor.
xinput_top vdd18 input_raw vss sky130_fd_pr__res_xhigh_po w=1 l=18.9   $ 40k over 320k, 1.6 V at 1.8 V, xhigh_po keeps it short
xinput_bottom input_raw vss vss sky130_fd_pr__res_xhigh_po w=1 l=151.0
xinput_filter input_raw input_bias vss sky130_fd_pr__res_high_po w=0.35 l=2036   $ 2M
xinput_decouple input_bias vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7   $ 4 pF
xinput_start_n input_raw start input_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinput_start_p input_raw start_b input_bias vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FOLLOWERS
* The pair's drains follow the loads' rail, and in triode at the crest of the swing its gate
* capacitance follows them, which pushed the tank by about 1 MHz/V of rail. The followers keep
* the pair off the tank. Their drains sit on the rail, so they never leave saturation.
xfollow_p drive_p gate_p vdd18 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.74 ps=25.74   $ about 8 fF on the tank
xfollow_n drive_n gate_n vdd18 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.74 ps=25.74
xfollow_sink_p drive_p tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9   $ 4x the reference
xfollow_sink_n drive_n tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
cwire_drive_p drive_p vss 2f   $ wire
cwire_drive_n drive_n vss 2f   $ wire

* PAIR
xpair_p out_n drive_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9   $ wide for a low gate-source voltage below the followers
xpair_n out_p drive_n tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9

* LOADS
xload_p vdd18 out_p vss sky130_fd_pr__res_high_po w=3 l=2.89   $ 450 ohm, 0.75 V peak to peak at 1.7 mA
xload_n vdd18 out_n vss sky130_fd_pr__res_high_po w=3 l=2.89

* TAIL
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.3 nf=48 ad=34.8 as=36.25 pd=256.64 ps=263.68   $ 30x the reference, wide for 0.12 V of saturation
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   $ wide enough for 4% current mismatch
* The reference resistor matches the loads, so the swing tracks the resistor corner.
xtail_res vdd18 tail_bias vss sky130_fd_pr__res_high_po w=0.5 l=27.5   $ 19.1k, about 50 uA
xtail_decouple tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TAIL FILTER
* The reference current follows the rail by about 90 %/V, so the tail gate is filtered to a
* corner near 20 kHz as well, and start shorts it.
xtail_filter tail_bias tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=2036   $ 2M
xtail_gate_decouple tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7   $ 4 pF
xtail_start tail_bias start tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cml_buffer
