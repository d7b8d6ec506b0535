.subckt lock_window up dn clear wide vdd18 vss

* INPUT INVERTERS
xupn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, up also drives the pump switch
xupp upb up vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdnn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as up
xdnp dnb dn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cupb upb vss 0.5f  $ wire
cdnb dnb vss 0.5f  $ wire

* DIFFERENCE GATE
* same falls for either order, so xb is low for as long as up and dn differ
xxn1 xb up xa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, second gate load on up
xxn2 xa dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxn3 xb upb xc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxn4 xc dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, second gate load on dn
xxp1 xd up vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, third gate load on up
xxp2 xd dnb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxp3 xb upb xd vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxp4 xb dn xd vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, third gate load on dn
cxb xb vss 0.5f  $ wire

* PULSE WIDTH DELAY
* the ramp charges through the resistor only while xb is low and is emptied at once when it rises,
* so a pulse leaves no charge for the next cycle
xrp ramp_top xb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 3 k, small beside the resistor
xrr ramp_top ramp vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 k
xrc ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, about 1 ns to the gate threshold with the resistor
xrn ramp xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 50 fF within 100 ps
cramp ramp vss 1f  $ wire

* SET GATE
* set_b stays high while clear is high, so a clear always wins over a late set
xsn1 set_b ramp sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ series pair puts the threshold near half the supply
xsn2 sa clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp1 set_b ramp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2 set_b clear_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLEAR INVERTER
xcn clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size
xcp clear_b clear vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42  $ twice the nmos for equal edges
cclear_b clear_b vss 1f  $ wire

* LATCH
xqn1 q set_b qa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size nand pair
xqn2 qa qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp1 q set_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp2 q qb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1 qb clear_b qc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as the set side
xbn2 qc q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 qb clear_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 qb q vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cq q vss 0.5f  $ wire
cqb qb vss 0.5f  $ wire

* OUTPUT
xon wide qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the wire and one flip-flop input
xop wide qb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
cwide wide vss 1f  $ wire

.ends lock_window
