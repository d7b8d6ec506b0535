.subckt beta_bias iref_tail iref_string en vdd18 vss

* ENABLE
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_inv_p en_b en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_p pgate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_n ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BETA MULTIPLIER
* 4:1 pair in weak inversion, so the resistor sees n*Vt*ln(4), about 46 mV.
* With poly alone the current rose 57 % from -40 to 125 C and the trimmed amplitude 7.4 % with
* it. The n+ diffusion share rises faster with temperature and holds the current's rise to 42 %,
* which the coil's falling Q (12 to 10) takes up.
xsmall ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9   $ 5 uA at IC near 0.2
xlarge large_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=27.8 as=29.6 pd=201 ps=214
xdegen degen degen_diff vss sky130_fd_pr__res_high_po w=1 l=10   $ 3.6k, tc1 0.5e-3
xdegen_diff degen_diff vss vss sky130_fd_pr__res_generic_nd w=1 l=45   $ 5.3k, tc1 1.4e-3, 5 uA at 27 C in all
xmirror_in pgate pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xmirror_back ngate pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
cwire_ngate ngate vss 5f   $ wire
cwire_pgate pgate vss 5f   $ wire

* CASCODE
* With only 46 mV across the resistor, the large device's drain-induced threshold shift made
* the current follow the rail by 12 %/V. The cascode holds its drain near 0.25 V. It is narrow
* because its drain junction on pgate is what lets 1 MHz rail ripple past the mirror.
xcascode pgate cascode_gate large_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_source cascode_gate pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2   $ 5 uA
xcascode_diode cascode_gate cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 0.97 V

* OUTPUTS
* The tail reference sits one gate drop above vss, so its source has about 1.2 V of headroom.
* The string reference sits near 1.48 V, so that source is wide to keep its saturation voltage
* near 0.15 V, and the core filters its taps.
xout_tail iref_tail pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=84 l=2 nf=8 ad=12.2 as=15.2 pd=86.4 ps=108   $ 21 uA, 4.2 times the branch
xout_string iref_string pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=165 ps=185   $ 40 uA, charges the tap filters in the start wait

* START-UP
* A weak pull-up holds kick high while the multiplier is off, and kick then drags pgate
* down into ngate. Once the mirrors conduct, cascode_gate rises, sense pulls kick low and
* the kick device turns off. Sense must not sit on ngate. It would then share its gate
* with xsmall, which takes the kick current, and so hold the kick near three times the
* pull-up's current, too little to start the multiplier within 1 us at ss and -40 C.
xpullup kick en_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 0.5 uA
xsense kick cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2   $ far above the pull-up at 1 V on its gate
xkick pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_off kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends beta_bias
