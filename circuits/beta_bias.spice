.subckt beta_bias iref_tail en vdd18 vss

* ENABLE
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_inv_p en_b en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_p pgate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_n ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BETA MULTIPLIER
* 4:1 pair in weak inversion, so the resistor sees n*Vt*ln(4), about 46 mV, and the
* current rises with temperature as the tank loss does.
xsmall ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9   $ 5 uA at IC near 0.2
xlarge pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=27.8 as=29.6 pd=201 ps=214
xdegen degen vss vss sky130_fd_pr__res_high_po w=1 l=28.4   $ 9.3k, 5.2 uA at 27 C
xmirror_in pgate pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xmirror_back ngate pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
cwire_ngate ngate vss 5f   $ wire
cwire_pgate pgate vss 5f   $ wire

* OUTPUT
* Four times the branch current. The wide device keeps its saturation voltage near 0.15 V,
* because the core's bias string lifts iref_tail to about 1.45 V.
xout iref_tail pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103   $ 20 uA

* START-UP
* A weak pull-up holds kick high while the multiplier is off, and kick then drags pgate
* down into ngate. Once ngate rises, sense pulls kick low and the kick device turns off.
xpullup kick en_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 0.5 uA
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2   $ 1.6 uA once running
xkick pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_off kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends beta_bias
