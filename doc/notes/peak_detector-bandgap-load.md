# Peak detector: threshold divider on vbg

The detector's trip follows vreg, about 0.29 mV per mV, because its threshold divider runs from
vreg. With the regulator bypassed the trip rises to 0.51 to 0.56 V of tank amplitude.

We tried moving the divider onto vbg. The bandgap's output is its mirror current into a 124 kohm
resistor, so the 600 kohm divider pulled vbg from 1.20 V to 1.00 V at tt (detect bench), which
would also have moved the regulator and the pump current. The change was taken back.

A vbg-referenced threshold needs a divider that draws no current from vbg. The detector now
has a vdd18 port and a follower of its own, which drives the divider (peak_detector-vbg-follower.md).
