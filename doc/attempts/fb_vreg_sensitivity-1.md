# fb_vreg_sensitivity, attempt 1: faster stages off the retime windows

We made the stages of fb_retime that do not set a retime window faster, so less of the path from the oscillator to fb_in runs on vreg:

- The converter second stage (xmp4, xmn4, xmp5, xmn5) doubled in width, which leaves the cross-coupled keepers at a fifth of its strength.
- The ga pull-down (xmn16, xmn17) became nfet_01v8_lvt at 2 um, and the fb pull-up xmp18 became 6 um wide.

| fb_sens_vreg_fs_mv (divider bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Before | 1434 | 1660 | 1300 |
| After | 1268 | 1421 | 1133 |

fb_sens_vdd18_fs_mv became 12.7, 15.9 and 10.3, count_ok stayed 1, and setup3 and hold3 were 333 and 136 ps at tt, 236 and 225 ps at ss, 393 and 84 ps at ff.

We kept it, because it cut the figure by 12 to 14 % without touching the windows. It is a quarter of what the row needs.

Two variants on the same bench were dropped:

- Clocking the vreg flop straight from cp and cn gave 930, 1207 and 775 fs/mV, but hold3 fell to 28 ps at ff. Extra data delay that restored hold left setup3 at 110 to 150 ps at ss, where fb_sens_vdd18 rose to 34 fs/mV.
- Starting the fb pulse from the cp edge, with the flop output as an enable, gave 1033 fs/mV and 35 fs/mV of vdd18 at tt.
