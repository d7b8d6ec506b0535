.subckt loop_filter vctrl vss
* The analog varactors' wells and the drawn core's vctrl wiring put about 1 pF on vctrl, which
* serves as C2, so the filter has no C2 of its own. C1 is sized against that load for the margin.
xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=145  $ 34 kohm, same width as the pump's reference string
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=54.5 l=54.5 m=4  $ 24 pF, about 24 times the load on vctrl
.ends loop_filter
