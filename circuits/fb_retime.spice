.subckt fb_retime div4 c500 c1g ck_p ck_n fb vreg vdd18 vss

* FIRST STAGE, FALLING C500
xmp1 c500b c500 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 c500b c500 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xff1 div4 q1 c500b vdd18 vss fb_retime_dff

* SECOND STAGE, RISING C1G
xff2 q1 q2 c1g vdd18 vss fb_retime_dff

* CLOCK ON VREG
* Every pull-up on the capture edge of the vreg flop (xmp8, xmp20 and xmp2 of the flop) is
* pfet_01v8_lvt. A regular PMOS has little overdrive at 1.35 V, so its delay moves about twice
* as much per mV of vreg. The pull-ups on the opening edge (xmp19, xmp1 of the flop) are lvt too.
* At ss and -40 C a regular PMOS on vreg is near threshold, and the master then opened for too
* short a time to settle.

* CLOCK PREAMPLIFIER
* At ss and -40 C the lvt thresholds add up to about vreg, so an inverter biased at its own trip
* point carries only a few uA there. The CML pair raises the divider's swing by about half before
* the coupling caps, and its tail copies a reference taken from vreg, as in the divider.
xpa_a pre_n ck_p ptail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt for headroom at 1.2 V
xpa_b pre_p ck_n ptail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl_a vreg pre_n vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 k, 0.7 V of swing at tt
xpl_b vreg pre_p vss sky130_fd_pr__res_high_po w=0.35 l=5
xpt ptail pbt vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 10:1, 0.27 mA at tt
xpbd pbt pbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprr vreg pbt vss sky130_fd_pr__res_high_po w=0.35 l=20   $ 18 k reference
cwpp pre_p vss 2f  $ wire
cwpn pre_n vss 2f  $ wire

* FIRST STAGE, SPLIT BIAS
* Each gate has its own coupling cap. The PMOS gates sit a replica's diode voltage below vreg, so
* the PMOS carries four times the replica's current whatever the NMOS threshold, and the NMOS
* self-bias puts bp where the NMOS carries the same. Both devices then conduct at ss and -40 C, where a shared self-biased gate left both
* near threshold.
xcp pre_p ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 50 fF against 12 fF of gate and Miller
xcn pre_n an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpp pre_p app sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5   $ 25 fF against 6 fF of gate
xcnp pre_n anp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=40   $ 37 k self-bias
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=40
xrbp pbias app vss sky130_fd_pr__res_high_po w=0.35 l=40   $ 37 k, corner near 170 MHz
xrbn pbias anp vss sky130_fd_pr__res_high_po w=0.35 l=40
xmpb pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1:4 replica of xmp2
xrpb pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=60   $ 55 k, 11 uA at tt
xmp2 bp app vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide, less of the edge on vreg
xmn2 bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 bn anp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE WITH KEEPERS
xmp4 cp bp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ five times the keepers, shortens the vreg delay
xmn4 cp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 cn bn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5 cn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6 cn cp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ keepers at 1/5
xmn6 cn cp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp7 cp cn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn7 cp cn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp8 ck3 cp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ ck3 follows ck_n
xmn8 ck3 cp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmp9 dummy cn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ matches the load on cp
xmn9 dummy cn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* THIRD STAGE ON VREG
xmp10 d3 q2 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ gate-only input from vdd18
xmn10 d3 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmp19 ck4 ck3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two stages move the sampling edge later
xmn19 ck4 ck3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp20 ck5 ck4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn20 ck5 ck4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xff3 d3 q3 ck5 vreg vss fb_retime_dff_low

* PULL-UP PULSE
* ga is low from the rising edge of q3 until the edge has passed the three inverters to db.
xmp13 dl1 q3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn13 dl1 q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp14 dl2 dl1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn14 dl2 dl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp15 db dl2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn15 db dl2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp16 ga q3 vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ hvt stays off with a vreg-level gate
xmp17 ga db vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn16 ga q3 gx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, so ga falls fast from a vreg-level gate
xmn17 gx db vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFT
xmp11 x q3 vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn11 x q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ lvt, so xmp12 still shares the fb edge at ss and -40 C

* OUTPUT DRIVER
* The rising edge of fb is driven from vreg through xmp18, so the phase detector input stage
* sees an edge whose height and slope do not follow vdd18, as the reference does. The weak
* xmp12 completes the swing to vdd18 once the pulse ends. The n-well of xmp18 sits on vdd18
* because fb ends above vreg.
xmp18 fb ga vreg vdd18 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ fast fb edge, less time on vreg
xmp12 fb x vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ sets the share of vdd18 in the edge
xmn12 fb x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwap ap vss 1f   $ wire
cwan an vss 1f   $ wire
cwapp app vss 1f  $ wire
cwanp anp vss 1f  $ wire
cwck ck3 vss 2f  $ wire
cwfb fb vss 5f   $ wire to the phase detector
.ends fb_retime

.subckt fb_retime_dff d q ck vdd vss

* CLOCK BUFFER
xmp1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp2 ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* MASTER, OPEN WHILE THE CLOCK IS LOW
xmp3 d ckd m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn3 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp4 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn4 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp5 mf1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp6 m1 ckb mf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn5 m1 ckd mf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn6 mf2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE THE CLOCK IS HIGH
xmp7 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn7 m2 ckd s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp8 q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp9 sf1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp10 s1 ckd sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn9 s1 ckb sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn10 sf2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fb_retime_dff

.subckt fb_retime_dff_low d q ck vdd vss

* CLOCK BUFFER
xmp1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 ckb ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 ckd ckb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 ckd ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MASTER, OPEN WHILE THE CLOCK IS LOW
* The master is open for only 170 to 240 ps. The lvt pass device brings m1 to vreg in that time
* at ss and -40 C, where a regular PMOS left m1 near 1.0 V at the capture edge.
xmp3 d ckd m1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn3 d ckb m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp4 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn4 m2 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp5 mf1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp6 m1 ckb mf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn5 m1 ckd mf2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn6 mf2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE THE CLOCK IS HIGH
xmp7 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ lvt, a regular pass left s1 near 0.7 V at ss, -40 C and 1.3 V
xmn7 m2 ckd s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp8 q s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, a regular q3 edge tracks vreg twice as hard at ss and -40 C
xmn8 q s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp9 sf1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp10 s1 ckd sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn9 s1 ckb sf2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn10 sf2 q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fb_retime_dff_low
