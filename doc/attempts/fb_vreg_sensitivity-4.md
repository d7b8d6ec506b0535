# fb_vreg_sensitivity, attempt 4: low-threshold pull-ups on the capture edge

We timed every node of the path before and after the vreg step at ss (scratch copy of the divider bench with extra measures, schematic), after the first change below. The largest shares were the flop's clock to q3 (-266 fs/mV), the converter's first stage (-237), cp to ck3 (-227), ga to fb (-202) and fb to fb_in (-150). Each figure is read at a fixed threshold of half the old vreg, so single stages are only good to a few tens of fs/mV.

A regular PMOS has little overdrive at 1.35 V, so each edge that it drives moves about twice as much per mV as one driven by an lvt NMOS. We made these changes in turn:

- The pull-ups on the capture edge of the vreg flop became pfet_01v8_lvt at 0.35 um with the same width: xmp8 (and its dummy xmp9), xmp20 and xmp2 of fb_retime_dff_low.
- The converter's first stage (xmp2, xmn2, xmp3, xmn3) doubled in width.

| Divider bench, schematic | tt | ss | ff |
|---|---|---|---|
| fb_sens_vreg_fs_mv, attempt 1 | 1268 | 1421 | 1133 |
| with lvt pull-ups only | 1139 | 1334 | |
| with lvt pull-ups and the wider converter | 1108 | 1264 | 944 |
| fb_sens_vdd18_fs_mv | 12.65 | 15.3 | 10.25 |
| setup3_ps, hold3_ps | 299, 168 | 249, 219 | 331, 144 |

count_ok stayed 1, and the windows of stages 1 and 2 did not move. The capture edge now arrives earlier at ff, so hold3 rose there from 84 to 144 ps. The retimer draws 326 uA from vreg at tt instead of 258 uA (scratch copy of the divider bench, average over 60 to 76 ns, schematic), most of it in the wider self-biased first stage.

We kept it. It cuts the figure by 11 to 17 %, still three times the 400 fs/mV row, so the regulator carries the rest (attempt 3).

Variants dropped on the same bench:

- The q3 pull-up of the vreg flop (xmp8 of fb_retime_dff_low) as lvt as well gave 1074 at tt and 832 at ff, but 1339 at ss with fb_sens_vdd18 at 22.0 fs/mV. The faster q3 edge shortens the vdd18 term of the ga discharge that balances the phase detector input.
- xmp18 at 9 um instead of 6 um gave 1339 at ss and 21.0 fs/mV of vdd18.
- A first stage 1.5 times wider gave 1284 at ss, and 1276 with the second stage 1.5 times wider as well, against 1264 for the first stage at twice its width.
- A weaker slave keeper in the vreg flop (0.3 um long instead of 0.15 um) gave 1276 at ss and 1117 at tt, a little worse.
