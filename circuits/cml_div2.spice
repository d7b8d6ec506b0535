.subckt cml_div2 in_p in_n i_p i_n q_p q_n vreg vss

* INPUT COUPLING
xcp in_p ck_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 200 fF, 10x the clock gates
xcn in_n ck_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrp vck ck_p vss sky130_fd_pr__res_high_po w=0.35 l=20   $ 19 k, corner near 40 MHz
xrn vck ck_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* CLOCK AND TAIL BIAS
xrck1 vreg vck vss sky130_fd_pr__res_high_po w=0.35 l=20   $ clock gates at 1.1 V, 13 uA
xrck2 vck vss vss sky130_fd_pr__res_high_po w=0.35 l=88
xrb vreg vbt vss sky130_fd_pr__res_high_po w=0.69 l=22   $ 11 k, 45 uA reference
xmb vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:5 to each tail

* LATCHES
* xla tracks while ck_p is high and gives the i pair, xlb tracks on ck_n and gives q.
xla q_n q_p i_p i_n ck_p ck_n vbt vreg vss cml_div2_latch
xlb i_p i_n q_p q_n ck_n ck_p vbt vreg vss cml_div2_latch

* WIRES
* The i_p run is the longer one. The extra 0.5 fF also moves the divider off its
* symmetric state at power-up, which a noiseless simulation would otherwise keep.
cwip i_p vss 2.5f   $ wire
cwin i_n vss 2f     $ wire
cwqp q_p vss 2f     $ wire
cwqn q_n vss 2f     $ wire
cwcp ck_p vss 3f    $ wire
cwcn ck_n vss 3f    $ wire
.ends cml_div2

.subckt cml_div2_latch d_p d_n out_p out_n ck_track ck_hold vbt vreg vss
xrlp vreg out_p vss sky130_fd_pr__res_high_po w=1.41 l=8   $ 2.1 k, 0.45 V swing at 0.21 mA
xrln vreg out_n vss sky130_fd_pr__res_high_po w=1.41 l=8

* TRACK PAIR
xmt1 out_n d_p st vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt for headroom at 1.35 V
xmt2 out_p d_n st vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOLD PAIR
xmh1 out_n out_p sh vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ loop gain near 2
xmh2 out_p out_n sh vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK PAIR AND TAIL
xmc1 st ck_track tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 sh ck_hold tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail vbt vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 0.21 mA at tt
cwst st vss 1f     $ wire
cwsh sh vss 1f     $ wire
cwo1 out_p vss 1f  $ wire
cwo2 out_n vss 1f  $ wire
.ends cml_div2_latch
