.subckt inner a b vss scale=2
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l={scale*0.25} nf=4   $ 4 x 0.5, nf not counted
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
cw a vss 1f   $ wire
.ends inner

.subckt top in out vss
xi1 in out vss inner
xi2 in out vss inner
+ scale=4
xr in out vss sky130_fd_pr__res_high_po w=0.35 l=100
xv in out vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=20
xdec vss out vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 m=3   $ decap under the MIM
xq vss vss out sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2
.ends top
