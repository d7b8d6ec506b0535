.subckt bank_driver band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18 vss

* RAIL FILTER
* The drivers draw only switching charge, so 200k of poly costs no drop. The corner is
* 36 kHz at tt and 47 kHz with low resistors and caps, which keeps 26 dB at 1 MHz.
xfilter vdd18 vbank vss sky130_fd_pr__res_high_po w=0.35 l=204.5   $ 200k
xreservoir vbank vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8 m=16   $ 20 pF
cwire_vbank vbank vss 5f   $ wire

* START SWITCH
* The filter's 4 to 6 us time constant would leave vbank far below the rail when start ends,
* with the minimum-capacitance bits inside the varactor's transition. Start shorts it.
xstart_inv_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_inv_p start_b start vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstart_switch vbank start_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 pF to the rail in tens of ns

* DRIVERS
* One inverter a bit, so a high band bit puts its varactors at full capacitance and the
* frequency falls as the code rises. The pull-ups are 0.5 um long because a short one leaks
* about 0.1 uA when off at ff and 125 C, and that current through the filter held vbank 59 mV
* below the rail.
xinv0_n drive0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_p drive0 band0 vbank vbank sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1_n drive1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p drive1 band1 vbank vbank sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2_n drive2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p drive2 band2 vbank vbank sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv3_n drive3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_p drive3 band3 vbank vbank sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_drive0 drive0 vss 5f   $ wire
cwire_drive1 drive1 vss 5f   $ wire
cwire_drive2 drive2 vss 5f   $ wire
cwire_drive3 drive3 vss 5f   $ wire
.ends bank_driver
