.subckt retimer_load clk_p clk_n vdd18 vss

* CLOCK WIRE
* 50 um of met2 at 0.3 um each side, 0.125 ohm/sq and about 0.15 fF/um
rwire_p clk_p gate_p 21
cwire_p1 clk_p vss 3.75f
cwire_p2 gate_p vss 3.75f
rwire_n clk_n gate_n 21
cwire_n1 clk_n vss 3.75f
cwire_n2 gate_n vss 3.75f

* CLOCK PAIR
xclock_p track gate_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ 0.8 mA tail steered in 30 ps
xclock_n hold gate_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* TRACK PAIR
xtrack_p out_n vdd18 track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xtrack_n out_p data_n track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* HOLD PAIR
xhold_p out_n out_p hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xhold_n out_p out_n hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* LOADS
xload_p vdd18 out_p vss sky130_fd_pr__res_high_po w=2 l=1.23   $ 400 ohm, 0.3 V swing
xload_n vdd18 out_n vss sky130_fd_pr__res_high_po w=2 l=1.23
cwire_out_p out_p vss 5f   $ wire
cwire_out_n out_n vss 5f   $ wire

* TAIL
xtail tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=16 ad=4.64 as=5.22 pd=40.64 ps=45.28   $ 8x the reference
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_res vdd18 bias vss sky130_fd_pr__res_high_po w=0.5 l=11.5   $ about 125 uA reference

* STATIC DATA
* The track pair compares the rail with data_n 0.3 V below, so the latch holds a one
xdata_top vdd18 data_n vss sky130_fd_pr__res_high_po w=0.35 l=10
xdata_bottom data_n vss vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends retimer_load
