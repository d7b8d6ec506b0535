.subckt peak_detector vco_p vco_n vpeak vthresh vbg vreg vdd18 vss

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

* REFERENCE FOLLOWER
* The threshold divider runs from vbg, so the trip no longer follows vreg in bypass. The
* bandgap's output is 124 kohm, so a follower carries the divider's 1 uA. Its tail is 20 times
* that current, which keeps the systematic offset near 4 mV.
xfollow_bias_res vdd18 follow_bias vss sky130_fd_pr__res_high_po w=0.35 l=99.4   $ 100k, about 10 uA
xfollow_bias follow_bias follow_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow_tail follow_tail follow_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   $ 20 uA
xfollow_in follow_mirror vbg follow_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   $ weak inversion, about 0.28 mS
xfollow_out reference reference follow_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xfollow_load follow_mirror follow_mirror vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2   $ wide, 0.5 V across the copy at 1.71 V
xfollow_copy reference follow_mirror vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xfollow_comp reference vss sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43   $ 2 pF, unity gain near 20 MHz
cwire_reference reference vss 3f   $ wire

* THRESHOLD DIVIDER
* replica_gate sits 0.248 of the reference above bias, the gate swing that puts vpeak on
* vthresh at 0.40 V of tank amplitude
xdivider_top reference replica_gate vss sky130_fd_pr__res_high_po w=0.35 l=98.4   $ 99.4k
xdivider_mid replica_gate bias vss sky130_fd_pr__res_high_po w=0.35 l=295   $ 296k
xdivider_bottom1 bias middle vss sky130_fd_pr__res_high_po w=0.35 l=399.4   $ 400k
xdivider_bottom2 middle vss vss sky130_fd_pr__res_high_po w=0.35 l=399.4
xdecouple_bias bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdecouple_replica replica_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends peak_detector
