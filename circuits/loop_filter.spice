.subckt loop_filter vctrl vss
xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=217  $ 50 kohm, same width as the pump's reference string
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59  $ 7 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF, C1/24
.ends loop_filter
