.subckt cml_buffer in_p in_n out_p out_n vdd18 vss

* INPUT COUPLING
xcouple_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 150 fF against about 20 fF of gate
xcouple_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cwire_in_p in_p vss 2f   $ wire
cwire_in_n in_n vss 2f   $ wire
xgate_bias_p gate_p input_bias vss sky130_fd_pr__res_high_po w=0.5 l=73.8   $ 50k, corner near 20 MHz
xgate_bias_n gate_n input_bias vss sky130_fd_pr__res_high_po w=0.5 l=73.8

* INPUT BIAS
xinput_top vdd18 input_bias vss sky130_fd_pr__res_xhigh_po w=1 l=47.2   $ 100k over 260k, 1.3 V at 1.8 V, xhigh_po keeps it short
xinput_bottom input_bias vss vss sky130_fd_pr__res_xhigh_po w=1 l=122.7
xinput_decouple input_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PAIR
xpair_p out_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.74 ps=25.74   $ switches fully on 0.4 V differential, hot
xpair_n out_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.74 ps=25.74

* LOADS
xload_p vdd18 out_p vss sky130_fd_pr__res_high_po w=3 l=2.89   $ 450 ohm, 0.75 V peak to peak at 1.7 mA
xload_n vdd18 out_n vss sky130_fd_pr__res_high_po w=3 l=2.89

* TAIL
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24 ad=17.4 as=18.85 pd=128.32 ps=135.36   $ 30x the reference
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide enough for 4% current mismatch
* The reference resistor matches the loads, so the swing tracks the resistor corner.
xtail_res vdd18 tail_bias vss sky130_fd_pr__res_high_po w=0.5 l=27.5   $ 19.1k, about 50 uA
xtail_decouple tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cml_buffer
