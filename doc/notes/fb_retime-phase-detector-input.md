# Feedback edge at the phase detector input

The phase detector buffers ref and fb with the same two inverters on vdd18, but the two edges arrive differently. The reference comes from a buffer on its own supply, so its height and slope stay put when vdd18 moves. A feedback edge driven from vdd18 grows with the rail and drives the first buffer stage harder. With a plain level shifter and inverter behind the vreg flop, fb_in less ref_in moved by -104 fs/mV of vdd18 at tt and -73 fs/mV at ff (divider bench, schematic). Of the -104, about -80 came from the phase detector's input stages and only -21 from the level shifter itself.

Slowing the level shifter to add a delay that grows with vdd18 brought the figure to within 20 fs/mV only with a ramp near the top of the vreg swing. It then added about 1.1 ps/mV of vreg sensitivity, and the result swung by 30 fs/mV between corners.

The rising edge of fb is now driven from vreg. A low-threshold PMOS from vreg to fb (n-well on vdd18, because fb ends above vreg) turns on for about three vreg inverter delays after q3 rises. The phase detector's input stage then sees an edge whose height and slope do not follow vdd18, like the reference. A weak PMOS from vdd18 finishes the swing. The pulse gate discharges from vdd18 through an NMOS driven from vreg, which adds a small delay that grows with vdd18.

| Figure (divider bench, schematic) | tt | ss | ff |
|---|---|---|---|
| fb_sens_vdd18_fs_mv | 12.65 | 15.3 | 10.25 |
| fb_sens_vreg_fs_mv | 1108 | 1264 | 944 |

These are the figures after the second vreg sensitivity repair (low-threshold pull-ups on the capture edge, wider converter first stage). Before the first repair, the same bench gave 9.15, 10.22 and 3.4 fs/mV of vdd18. A faster q3 edge upsets the balance, because it shortens the vdd18 term of the ga discharge. An lvt q3 pull-up in the vreg flop took the figure to 22.0 fs/mV at ss.

The q3 pull-up is now lvt, and so is the level shifter's pull-down, which lets xmp12 take part in the edge at ss and -40 C as well. The figures are then 5.55, 16.25 and 1.25 fs/mV at tt, ss and ff and 13.2 fs/mV at slow_cold (divider bench, runs a1_tt, a1_ss, a1_ff and a1_slow_cold, schematic, `fb_retime-slow-cold-sensitivity.md`).

The balance depends on the phase detector's input buffer and on the reference buffer. If either changes, this figure must be run again. The falling edge of fb is not balanced (about -90 fs/mV at tt), and the phase detector does not use it.

The sensitivity to vreg is large, 0.9 to 1.3 ps/mV, because most of the path runs on vreg in CMOS stages. The stage-by-stage figures are in the note on vreg sensitivity.
