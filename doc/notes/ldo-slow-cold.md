# LDO at ss, -40 C and 1.71 V

At ss devices, -40 C, 1.71 V and high passives a regular PMOS has a threshold near 0.92 V, and three parts of the regulator ran out of headroom there.

- The fast amplifier's cascodes sat on ncas, two NMOS diodes to ground (1.59 V). The gate driver held v1 at 0.75 V, so xmf_cb had 17 mV across it, and xmb_cas, which feeds ncas, had 0.1 V and passed supply ripple onto ncas.
- The integrator's PMOS input pair at vref (1.19 V) left its tail 20 mV at 1.69 V in. The pair ran at 6.5 nA, and its offset moved by 2.2 mV at the tap between 1.8 V and 1.54 V in.
- The replica cascode bias rb is clipped near 0.08 V there, so the Early cancellation is tuned away from this corner.

## Fix

- ncas is one lvt diode (0.42/4 um) above cs, so it follows the pair's source. It has no capacitor and no start switch.
- The integrator has an NMOS pair on cs at 1/80 of the fast pair's width (about 0.1 uA), with lvt PMOS loads 4/4 um. A start pair (8/1 um) is switched in for the start wait. Its vref side is switched at the drain and its tap side at the source, because a floating shared source carried di into trim and onto vref.
- xmb_ref takes its gate from filt_mid, and the PMOS halves of the filter switches sit in a well on filt_mid, so less supply ripple reaches vref.
- xmd_rb is 1.75 um wide instead of 1.7 um, to rebalance the cancellation between ss and ss at -40 C.

## Figures

All from the schematic, ldo bench (`signoff sim signoff/pll.toml ldo --corner X`, runs build/runs/base_* before and build/runs/new_* after) and startup bench (before at tt only; after on the merged circuits, with the start-up changes of the bias string, bandgap and bank drivers, `signoff sim signoff/pll.toml startup --corner X`).

| Figure | ss -40 C before | after | tt before | after | ss before | after | ff before | after |
|---|---|---|---|---|---|---|---|---|
| psrr_1mhz_db (at least 42) | 34.65 | 44.19 | 48.12 | 48.90 | 50.00 | 49.20 | 42.99 | 60.01 |
| dropout_v (at most 0.20) | 0.2068 | 0.1905 | 0.0649 | 0.0472 | 0.0872 | 0.0809 | 0.1346 | 0.1108 |
| psrr_rail_1mhz_db | 34.55 | 42.42 | 42.37 | 42.88 | 41.56 | 40.15 | 47.30 | 50.27 |
| noise_100khz_nv | 98.3 | 119.0 | 139.1 | 154.8 | 139.0 | 153.2 | 150.9 | 167.7 |
| load_reg_mv | 3.2 | 1.1 | 4.0 | 1.3 | 7.4 | 17.3 | 3.1 | 0.9 |
| startup settle_us (at most 3.0) | | no value | 2.28 | 2.18 | 2.59 | 2.55 | 1.90 | 1.83 |

At ff, 125 C and 1.71 V the rejection is 36.3 dB before and 34.3 dB after (scratch AC run of the ldo deck, schematic; the signoff run at that point was not repeated on the final circuit). Its cause is not headroom: v1 sits at 1.36 V there. The Early cancellation of the replica peaks at a narrower xmd_rb at 125 C than at -40 C, so it is a tuned cancellation that one width cannot hold over temperature. It was later mended by putting the replica on the pass's own bias (`ldo-fast-hot-low.md`).

Of the remaining dropout at -40 C, about 0.7 % of vreg comes from vbg, which falls by 8.5 mV between 1.8 V and 1.54 V in (bandgap output mirror, ldo bench sweep, schematic).

## Open

- In the ldo bench at ss and -40 C, vreg is only 0.44 V when START falls (vreg_pre), and vreg_settle_us (3.13 us) is the false pass that doc/notes/crossings-slow-cold.md describes. The startup bench at this crossing (merged circuits) finds no settling time for vreg and the high, bank and low taps, so row start_settle_slow_cold stays open in `signoff/pending`.
- Zero-load regulation at ss is 17.3 mV against 7.4 mV, because trim cannot fall below about 0.1 V above cs, and the sink still draws 3.4 uA.
- Noise at 100 kHz rose by about 10 %.
- At ff, 125 C and zero load, vreg goes to the rail both before and after the change (load_reg_mv 450 mV).
