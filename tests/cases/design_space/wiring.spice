* Wiring of a two-branch core, written by hand for tests/test_design_space.py
.subckt core vco_p vco_n drive0 vctrl vss
Cw0 vco_p vss 10f
Cw1 vco_n vss 12f
Cw2 vco_p vco_n 5f
Cw3 vco_p tail 3f
Cw4 vco_n tail 3f
Cw5 vco_p bank0_p 20f
Cw6 vco_n bank0_n 22f
Cw7 bank0_p drive0 8f
Cw8 bank0_n drive0 8f
Cw9 bank0_p bank0_n 1f
Cw10 analog_low_p vctrl 4f
Cw11 analog_low_n vctrl 6f
Cw12 analog_low_p bank0_p 0.5f
Cw13 tail vss 2f
X0 vco_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core
