.subckt crystal_buffer in out vdd18 vss
* one kit inverter, the last stage of a crystal oscillator's squaring buffer
xdrive in vss vss vdd18 vdd18 out sky130_fd_sc_hd__inv_2
cout out vss 5f  $ wire to the reference pin
.ends crystal_buffer
