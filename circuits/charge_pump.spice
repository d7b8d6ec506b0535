.subckt charge_pump up up_b dn dn_b vctrl vbg preset en vdd18 vss

* ENABLE LOGIC
* The sources run whenever en is high, preset included, and their current goes to the
* buffer while preset holds vctrl. Switching them on at the release of preset would take
* about 0.5 us, because the 10 uA masters charge about 6 pF of source gate.
xl1 pre_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size logic
xl2 pre_b preset vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3 off en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl5 off en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl7 on off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl8 on off vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* CURRENT REFERENCE
* the amplifier forces vbg across the string, so Icp is vbg/R of the filter's resistor type
xra1 n1 vbg rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.7 mV sigma offset
xra2 nd1 vr rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra3 nd1 nd1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low vsg leaves the pair headroom at vbg
xra4 n1 nd1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra5 rtail vss vss sky130_fd_pr__res_high_po w=0.35 l=170  $ about 4 uA tail
xra6 vdd18 n1 sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF dominant pole of the loop
xrp1 vr n1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, large for the Icp spread
xrp2 vbn n1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy into the nmos master
xrr1 vr vpre vss sky130_fd_pr__res_high_po w=1.41 l=130  $ four equal 30 kohm segments
xrr2 vpre rs2 vss sky130_fd_pr__res_high_po w=1.41 l=130
xrr3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=130
xrr4 rs3 vss vss sky130_fd_pr__res_high_po w=1.41 l=130
* vpre is three quarters of vbg, 0.9 V

* BIAS MIRRORS
xbn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nmos master, 10 uA
xbn2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feeds the pmos master
xbp1 vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=14 l=2.8 m=2 ad=2.03 as=2.03 pd=28.58 ps=28.58  $ pmos master, 10 uA

* SOURCE GATES
xgp1 vbp on gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate, static in lock
xgp2 vbp off gp vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp3 gp on vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pulls the source off
xgn1 vbn on gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2 vbn off gn vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn3 gn off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PUMP SOURCES
* long devices for flicker noise and matching
xsp pu gp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=14 l=2.8 m=20 ad=2.03 as=2.03 pd=28.58 ps=28.58  $ 100 uA, 0.25 V to saturation
xsn pd gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 100 uA
cpu pu vss 2f  $ wire
cpd pd vss 2f  $ wire

* STEERING SWITCHES
xwu vctrl up_b pu vdd18 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 0.1 V drop at 1.3 V and 1.71 V
xwud dump up pu vdd18 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwd vctrl dn pd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same gate area as the pmos switch, so the kicks cancel
xwdd dump dn_b pd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvctrl vctrl vss 5f  $ wire
cdump dump vss 3f  $ wire

* DUMP BUFFER
* folded cascode on native pairs, so the input reaches 0.5 to 1.3 V at 1.71 V
* pair a follows vctrl, pair b follows vpre while preset is high
* every bias is a copy of the pump's own reference, so the output stage tracks Icp at each corner
* The buffer offset steps pu between the dump and vctrl states, and at ss the null offset then
* follows vdd18. A wider pair at the same current would lift taila above f2 at vctrl 1.3 V and
* latch the buffer, so the whole first stage is scaled with its current instead.
xta1 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 40 uA tail
xta2 taila pre_b ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series select, 20 mV drop
xtb1 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtb2 tailb preset tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the idle pair's sources go to vdd18, which keeps it off and its tail node defined
xta3 taila pre_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size
xtb3 tailb preset vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia1 f1 vctrl taila vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 1.5 mV sigma each, 0.9 um is the longest bin
xia2 f2 dump taila vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58
xib1 f1 vpre tailb vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58
xib2 f2 dump tailb vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58
xft1 f1 vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=56 l=2.8 m=2 ad=8.12 as=8.12 pd=112.6 ps=112.6  $ 40 uA
xft2 f2 vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=56 l=2.8 m=2 ad=8.12 as=8.12 pd=112.6 ps=112.6
xfc1 c1 vcas f1 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ short cascode, low drop
xfc2 c2 vcas f2 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfm1 c1 c2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=2.32 pd=32.58 ps=32.58  $ 20 uA each, density of xio2
xfm2 c2 c2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=2.32 pd=32.58 ps=32.58

* CASCODE BIAS
xcb1 vcas vcas vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ narrow diode sets the fold nodes near 0.3 V below vdd18
xcb2 vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BUFFER OUTPUT
xio1 dump vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=14 l=2.8 m=22 ad=2.03 as=2.03 pd=28.58 ps=28.58  $ 110 uA, covers the full pump current
xio2 dump c1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=22 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror density
xic dump c1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ miller, 2 pF for the first stage's fourfold gm

* PRESET SWITCH
* The sources stay on under preset, so the switch must carry up to the full pump current
* while a long up or dn pulse lasts. At w = 2 it dropped 0.36 V; at 16 the release kick is
* 28 mV and settles within 40 ns.
xps1 dump preset vctrl vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 40 mV against the whole pump current
xps2 dump pre_b vctrl vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

.ends charge_pump
