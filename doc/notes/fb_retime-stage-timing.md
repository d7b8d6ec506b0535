# Retime stage timing

A single flop that takes div4 on the 2 GHz clock has no safe phase over the corners, because the data delay through cml_to_cmos, two TSPC stages and the /4 moves by about one 2 GHz period. We retime in three steps, so each step only sees the spread of the stage in front of it.

| Stage | Data | Clock edge | Supply |
|---|---|---|---|
| 1 | div4 | falling c500 | vdd18 |
| 2 | stage 1 output | rising c1g | vdd18 |
| 3 | stage 2 output | clock from ck_p and ck_n, delayed by two inverters | vreg |

Stage 1 samples half a c500 period after div4 changes, and stage 2 samples one c1g period after the stage 1 output moves, which follows a c500 edge and so a c1g edge.

Stage 3 first sampled on the edge in phase with ck_p. The data then arrived 0 to 7 ps before the clock at ss. On the other phase, the minimum-size vreg flop still needed more than its 220 ps window at ss, 125 C and 1.35 V. Its master had not settled when the slave opened, so q3 moved with the arrival time of the data and with vdd18, by 370 fs/mV. We made the vreg flop and its input inverter faster (nfet_01v8_lvt, twice the width) and moved its clock edge about 50 to 90 ps later with two inverters on vreg. The inverters slow down at ss together with the vreg flop, which is where the extra setup time is needed.

The windows below come from the divider bench (schematic, tt, ss, ff) with the low-threshold pull-ups and the wider converter first stage of the vreg sensitivity repair. They moved the stage 3 clock about 33 ps earlier at tt, 10 ps later at ss and 60 ps earlier at ff, which took hold3 at ff from 84 to 144 ps. setupN is the time from a data edge to the clock edge that takes it, holdN the time from the clock edge before to the data edge, on the flop's own buffered clock.

| Figure | tt | ss | ff |
|---|---|---|---|
| setup1_ps | 888 | 845 | 918 |
| hold1_ps | 1088 | 1125 | 1062 |
| setup2_ps | 783 | 712 | 831 |
| hold2_ps | 212 | 283 | 163 |
| setup3_ps | 299 | 249 | 331 |
| hold3_ps | 168 | 219 | 144 |

These are windows, not margins net of the flops' own setup and hold times, which were not characterised on their own. The flops on vdd18 have windows far beyond their needs. For stage 3 the check is that q3 no longer moves with vdd18 once the data edge is in place (at ss it moved by 0.46 ps for a 20 mV step, against 7.4 ps before the change).
