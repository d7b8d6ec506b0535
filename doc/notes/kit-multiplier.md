# Multipliers on kit devices

A few instances carry m= on a kit device rather than repeating it: the 8:1 pnp pair and the
output mirror (m=4) of the bandgap, and the 20 pF reservoir (m=16) of the bank driver rail. The
rule against m= is for our own subcircuits, on which ngspice can drop it silently, so we
checked the kit's own at tt in a scratch deck with the sign-off header: at the same bias, m=8 on
sky130_fd_pr__pnp_05v5_W0p68L0p68 gave 8.000 times the emitter current, m=4 on a 16/2 um
sky130_fd_pr__pfet_01v8 gave 4.000 times the drain current, and m=16 on a 24.8 um square
sky130_fd_pr__cap_mim_m3_1 gave 16.00 times the 1 MHz admittance. The bandgap's 1.199 V and the
bank rail's 36 kHz corner agree with the multiplied values too.
