.subckt cml_to_cmos in_p in_n clk2g vdd18 vss

* INPUT COUPLING
xcp in_p ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 50 fF against 8 fF of gate and Miller
xcn in_n an sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* SELF-BIASED INVERTERS
* Feedback resistors hold each input at its own trip point, so the duty cycle follows
* the crossing of the CML pair and not the trip point of the process corner.
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=40   $ 37 k, tau about 2 ns
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=40
xmp1 bp ap vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, overdrive at ss, -40 C and 1.71 V
xmn1 bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 bn an vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE WITH CROSS-COUPLED KEEPERS
xmp3 cp bp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 cp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 cn bn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 cn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 cn cp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ keepers at 1/3 pull the crossings together
xmn5 cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp6 cp cn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn6 cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT DRIVER
xmp7 clk2g cn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 fF of TSPC clock and wire
xmn7 clk2g cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 dn cp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ dummy load keeps cp and cn matched
xmn8 dn cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwap ap vss 1f      $ wire
cwan an vss 1f      $ wire
cwout clk2g vss 5f  $ wire to the TSPC stage
.ends cml_to_cmos
