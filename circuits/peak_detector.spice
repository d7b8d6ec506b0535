.subckt peak_detector vco_p vco_n vpeak vthresh vreg vss

* INPUT COUPLING
xcouple_p vco_p gate_p sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   $ 40 fF over about 8 fF of gate
xcouple_n vco_n gate_n sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
cwire_p vco_p vss 1f   $ wire
cwire_n vco_n vss 1f   $ wire
xgate_bias_p gate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=99.4   $ 100k, high-pass corner near 35 MHz
xgate_bias_n gate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=99.4

* RECTIFIER
xrectify_p vreg gate_p vpeak vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 um2, 4 mV of threshold mismatch
xrectify_n vreg gate_n vpeak vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_peak vpeak vss vss sky130_fd_pr__res_high_po w=0.35 l=149.6   $ 150k, about 3 uA, sets the droop
cwire_peak vpeak vss 2f   $ wire

* REPLICA
* The replica runs at three times the average density of a rectifier, which stands in
* for the peak current of their short conduction angle and cancels its temperature drift.
xreplica vreg replica_gate vthresh vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_replica vthresh vss vss sky130_fd_pr__res_high_po w=0.35 l=99.4   $ 100k, 1.5 times the rectifier current
cwire_thresh vthresh vss 2f   $ wire

* THRESHOLD DIVIDER
* replica_gate sits 0.219 of vreg above bias, the gate swing that puts vpeak on
* vthresh at 0.40 V of tank amplitude
xdivider_top vreg replica_gate vss sky130_fd_pr__res_high_po w=0.35 l=67.7   $ 68.4k
xdivider_mid replica_gate bias vss sky130_fd_pr__res_high_po w=0.35 l=131.1   $ 131.6k
xdivider_bottom1 bias middle vss sky130_fd_pr__res_high_po w=0.35 l=199.7   $ 200k
xdivider_bottom2 middle vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7
xdecouple_bias bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdecouple_replica replica_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends peak_detector
