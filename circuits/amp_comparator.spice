.subckt amp_comparator vpeak vthresh amp_low vdd18 vss

* BIAS
xbias_diode bias bias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_res bias vss vss sky130_fd_pr__res_high_po w=0.35 l=275.0   $ 275k, about 2.3 uA

* INPUT PAIR
* The pair sits in its own n-well tied to the tail, so vpeak near 0.4 V leaves headroom at 1.71 V.
xtail tail bias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the reference
xinput_peak left vpeak tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ 20 um2 for offset
xinput_thresh right vthresh tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* DIODE LOADS
xleft_diode left left vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long, low gm against offset
xright_diode right right vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT MIRRORS
xleft_copy fold left vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xright_copy decision right vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold_diode fold fold vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold_copy decision fold vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFER
xbuffer1_n inverted decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, limits crowbar current
xbuffer1_p inverted decision vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer2_n amp_low inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer2_p amp_low inverted vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_out amp_low vss 5f   $ wire
.ends amp_comparator
