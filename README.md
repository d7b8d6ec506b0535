# squall-lc

squall-lc is the transmit-clock PLL of a 4 Gb/s serial lane, on SKY130 at 1.8 V. It multiplies a
122 to 128 MHz reference by 32 into a 3.904 to 4.096 GHz clock with an integer-N charge-pump loop
of about 2 MHz bandwidth. The oscillator is an NMOS-only LC VCO with one analog varactor pair and a
4-bit bank of MOS varactor pairs, fed from the IP's own low-dropout regulator. Calibration logic in
SystemVerilog will pick the band and trim the tail current at start-up.

Every block is a hand-written SPICE subcircuit on the kit's devices, in `circuits/`. The coil is a
pi model outside any drawn cell.

## Block diagram

```
                   vdd18 (1.8 V)
                      |
   +---------+   +----+----+  vreg 1.35 V   +-------------- VCO core ----------------+
   | bandgap |-->|   ldo   |--------------->| coil (pi model), NMOS cross pair       |
   +---------+   +---------+   (bypass)     | tail DAC trim[4:0] <- beta_bias        |
     | vbg                                  | analog varactors <- vctrl              |
     v                                      | bank varactors <- bank_driver (RC rail)|
ref +-----+ up/dn +-------------+ vctrl     +-------------------+--------------------+
--->| pfd |------>| charge_pump |--+--> loop_filter             | vco_p / vco_n
    +-----+       +-------------+  |                            +--> cml_buffer --> retimer
       ^ fb                        |                            +--> peak_detector --> amp_comparator --> amp_low
       |                           |                            +--> cml_div2 (vreg) --> cml_to_cmos --> tspc_div2
       |                           |                                 --> tspc_div2 --> cmos_div4 --> fb_retime (vreg)
       +--------------------------------------------------------------------------------------+ fb
```

| Block | File | Supply | Role |
|---|---|---|---|
| bandgap | circuits/bandgap.spice | vdd18 | 1.2 V reference |
| beta_bias | circuits/beta_bias.spice | vdd18 | 20 uA PTAT reference of the tail DAC |
| ldo | circuits/ldo.spice | vdd18 | 1.35 V for the VCO and CML divider, with bypass |
| pfd | circuits/pfd.spice | vdd18 | tristate phase-frequency detector with matched input buffers |
| charge_pump | circuits/charge_pump.spice | vdd18 | current steering, Icp = vbg/R, preset to 0.9 V |
| loop_filter | circuits/loop_filter.spice | | R, C1, C2 of res_high_po and cap_mim_m3_1 |
| vco_core | circuits/vco_core.spice | vreg | cross pair, tail DAC, analog pair, 4-bit bank |
| coil | circuits/coil.spice | | pi model, Q of 12, 11 and 10 at -40, 27 and 125 C |
| bank_driver | circuits/bank_driver.spice | RC-filtered vdd18 | drives the bank to the rails |
| peak_detector | circuits/peak_detector.spice | vreg | tank amplitude and its replica threshold |
| amp_comparator | circuits/amp_comparator.spice | vdd18 | amp_low to the logic |
| cml_div2 | circuits/cml_div2.spice | vreg | 4 GHz to 2 GHz |
| cml_to_cmos | circuits/cml_to_cmos.spice | vdd18 | 2 GHz to CMOS levels |
| tspc_div2 | circuits/tspc_div2.spice | vdd18 | used twice, 2 GHz to 500 MHz |
| cmos_div4 | circuits/cmos_div4.spice | vdd18 | static, resettable, 500 MHz to 125 MHz |
| fb_retime | circuits/fb_retime.spice | vreg | retimes the feedback edge in three stages |
| cml_buffer | circuits/cml_buffer.spice | vdd18 | output to the serializer's retimer |

The top level is `circuits/pll.spice`. The crystal buffer and the retimer input are bench fixtures
in `benches/`.

## Results

All figures come from one `signoff run signoff/pll.toml` in CI (36 minutes on 8 cores), on the
schematics (no layout is drawn yet),
over the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff
(1.89 V, -40 C, low). The loop figures are from the whole transistor loop, one run at each corner
and reference; the two-run method was not needed (`doc/notes/cpu-time-loop.md`). Power is that
of the IP from the 1.8 V rail, because the crystal buffer and the retimer load have their own
supplies in the loop deck. The verdict of that run is SIGNOFF OPEN.

| Row | Limit | Worst | Where | Range over runs | Bench |
|---|---|---|---|---|---|
| band_low | at most 3.90 GHz | 3.677 GHz | ss | 3.664 to 3.677 | vco |
| band_high | at least 4.10 GHz | 4.420 GHz | ss | 4.420 to 4.513 | vco |
| band_overlap | at least 25% | 95.5% | ss | 95.5 to 107.3 | vco |
| band_reach | at least 0.8 step | 0.919 step | ss | 0.919 to 1.002 | vco |
| kvco_ratio | at most 1.4 | 1.200 | ff | 1.117 to 1.200 | vco |
| push_vreg | at most 30 MHz/V | 13.4 MHz/V | ss | 3.6 to 13.4 | vco |
| push_bank | at most 3 MHz/V | 1.22 MHz/V | ff | 0.56 to 1.22 | vco |
| startup_gm | at least 19 mS | 20.4 mS | ss | 20.4 to 28.4 | vco |
| amp_top_margin (Q = 10) | at least 0 mV | 125 mV | ss | 125 to 152 | vco |
| static_phase_error | at most 50 ps | 40.4 ps | ss, 1.3 V, sample 4 | 0.0 to 40.4 (90 runs) | pump |
| fb_sensitivity | at most 20 fs/mV | 10.2 fs/mV | ss | 3.4 to 10.2 | divider |
| ldo_psrr | at least 30 dB | 32.0 dB | ss | 32.0 to 35.2 | ldo |
| ldo_dropout | at most 0.20 V | 0.136 V | ff | 0.070 to 0.136 | ldo |
| buffer_swing | at least 300 mV | 377 mV | ss | 377 to 417 | detect |
| buffer_current | at most 3 mA | 2.20 mA | ff | 1.39 to 2.20 | detect |
| detect_settle | at most 100 ns | 7.4 ns | ss | 6.1 to 7.4 | detect |
| lock_typical | at most 100 ps | 24.3 ps | tt, 125 MHz | | loop |
| start_typical | at least 500 ps | 696 ps | tt, 125 MHz | | loop |
| count_typical | 0 | 0 | tt, 125 MHz | | loop |
| sign_typical | 1 | 1 | tt, 125 MHz | | loop |
| lock | at most 100 ps | 43.5 ps | ss, 122 MHz | 7.4 to 43.5 (6 runs) | loop |
| start | at least 500 ps | 696 ps | tt, 128 MHz | 696 to 704 (6 runs) | loop |
| count | 0 | 0 | every run | 0 | loop |
| sign | 1 | 1 | every run | 1 | loop |
| lock_bypassed | at most 100 ps | 21.7 ps | tt, 125 MHz | | bypass |
| power | at most 36 mW | 11.2 mW | tt, 125 MHz | | loop |
| power_stretch | at most 20 mW | 11.2 mW | tt, 125 MHz | | loop |

The rows of the loop model (reference_spur, bandwidth, phase_margin, jitter, supply_jitter,
cold_start, model_agreement, phase_noise) and of the logic and its flow are not measured yet, and
stand in `signoff/pending`. The plots are `doc/tuning_tt.png` (vco bench, tt) and `doc/lock_tt.png`
(loop bench, tt, 125 MHz).

Known weaknesses, each with its note in `doc/notes/`:

- The frequency falls about 280 MHz per volt of tank amplitude, so the calibration must trim before
  it searches the bands (`vco_core-amplitude-to-frequency.md`).
- The ldo's output noise at 100 kHz is 138 to 151 nV/rtHz against a budget of 100 (`ldo-noise.md`).
- The amplitude trip follows vreg, so in bypass it rises to about 0.51 to 0.56 V
  (`peak_detector-bandgap-load.md`).
- fb moves about 1.4 ps per mV of vreg (divider bench), which the supply-jitter budget must carry.

## Getting started

The project needs the `signoff` command, the project's sign-off tool, with ngspice, make, Python 3
and the SKY130 kit under `PDK_ROOT`. The last line that `signoff` prints decides: only SIGNOFF
PASS is signed off, and SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine these two commands do all the set-up:

```
make loop     # the closed loop at tt on transistors, with doc/lock_tt.png
make test     # unit tests, then signoff run signoff/pll.toml on every row and corner
```

Both create the Python environment in `.venv` from `requirements.txt` on first use. Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=vco CORNER=ss` | one bench at one corner (vco, pump, divider, ldo, detect, loop, bypass) |
| `make bypass` | the closed loop at tt with the regulator bypassed |
| `make plots` | the vco bench at tt and doc/tuning_tt.png |
| `make tests` | the unit tests of the measurement code |
| `make signoff` | `signoff run signoff/pll.toml`, every row at every corner |

`signoff/pending` lists every row that is not met yet, with its reason and best figure, and every
part of the specification that is not built yet.
