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

RESULTS_TABLE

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
