.subckt bandgap vbg en vdd18 vss

* ENABLE
xinv_p en_b en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_pg pg en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_dc dc en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CORE MIRROR
xmp_a ea pg vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 2.4 uA, long for match and noise
xmp_b eb pg vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmp_out vbg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 m=6 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 14.4 uA, charges the regulator's 3 pF filter load within the start wait

* PNP PAIR AND RESISTORS
xq_a vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_b vss vss qb sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8  $ 8:1 area
xr_ptat eb qb vss sky130_fd_pr__res_high_po w=1 l=180  $ 59 k, 1 uA in each pnp
xr_a ea vss vss sky130_fd_pr__res_high_po w=1 l=1570  $ 510 k, sets zero slope at 27 C
xr_b eb vss vss sky130_fd_pr__res_high_po w=1 l=1570
xr_out vbg vss vss sky130_fd_pr__res_high_po w=1 l=254.3  $ 83 k, trims vbg to 1.200 V at tt
cw_pg pg vss 10f  $ wire
cw_ea ea vss 4f  $ wire
cw_eb eb vss 4f  $ wire

* AMPLIFIER
* Both input drains sit on NMOS diodes, so the pair sees equal drain voltage and its DIBL
* adds no offset at 125 C, where the input common mode falls to 0.55 V.
xmp_tail tail pg vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 2.4 uA
xmi_a da ea tail vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for headroom at -40 C
xmi_b db eb tail vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_a da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_c dc da vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_out pg db vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_c dc dc vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o pg dc vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_comp pg vdd18 sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, pg step overshoot under 3%

* START-UP
* The pull-down on pg goes through a resistor so that it cannot drive the mirrors far past
* their final current, which would overshoot vbg into the regulator filter cap. xsu_e ends
* the kick once the core branch conducts when cold, before vbg reaches the threshold of
* xsu_n. It is long, so it is too weak to do so when hot, where the core has not settled
* at that point.
xsu_p x en_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, 0.5 uA
xsu_n x vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_e x ea vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_off x en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_kick pg x kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_r kick vss vss sky130_fd_pr__res_high_po w=0.35 l=100  $ twice the kick of 200 um, which started the core late at -40 C

.ends bandgap
