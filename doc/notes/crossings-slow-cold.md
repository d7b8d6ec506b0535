# Block benches at the slow_cold crossing

At slow_cold (ss devices, 1.71 V, -40 C, resistors and capacitors high) the pump, divider and startup benches fail, while they pass at tt, ss and ff. At this crossing a regular PMOS has a threshold near 0.92 V (xua1 of the PFD in the pump run), so at 1.71 V a regular PMOS and NMOS in series, or a self-biased inverter, have almost no overdrive left. All three failures come from this. Each was traced in a scratch copy of the failing run.sp, with probes added and ngbehavior=hsa set as signoff sets it. All figures below are from the schematic. The phase detector's fix below has since been made (x keepers at 4 um); the divider and start-up fixes have not.

## Pump bench

**Cause.** After the first reset, neither x node of the PFD arms again. While ref_in is low, x_up is pulled up through two regular PMOS devices in series (xua1 and xua2, 1 um each). The NMOS keeper xuk3 (0.42/1 um) holds x_up low, and at this corner it sinks as much current as the series pull-up supplies. x_up settles at 0.73 V. That is below the trip point of the sense inverter xuk1/xuk2, so xk_up stays high and the keeper never lets go. The first ref edge of the run still gives an up pulse, because the operating point starts x_up at 1.71 V. From the second edge on, y_up only dips to 1.69 V, so up never pulses and the integrated pump current reads zero. The dn side fails in the same way (x_dn at 0.70 to 0.73 V). The crystal-buffer fixture and the bench's .ic are not involved, because ref_in and fb_in swing rail to rail.

**Evidence.** The evidence comes from a scratch copy of pump_slow_cold_0.5 with dt = 2 ns. Reset ends at 5.5 ns and ref_in falls at 6.7 ns.

| Node or device (pump_slow_cold_0.5, dt = 2 ns) | 7 ns | 8 ns | 10 ns |
|---|---|---|---|
| x_up (V) | 0.51 | 0.69 | 0.73 |
| xk_up (V) | 1.76 | 1.71 | 1.69 |
| ua, between xua1 and xua2 (V) | 1.45 | 1.46 | 1.46 |
| pull-up current, xua1 and xua2 (uA) | 49.8 | 48.1 | 47.7 |
| keeper current, xuk3 (uA) | 42.4 | 47.6 | 47.4 |

At the ref edge at 10.5 ns, y_up stays above 1.69 V, and x_up falls back to 0.16 V once ref_in is high.

**Fix.** We propose to make the x keepers xuk3 and xdk3 weak, at L = 4 um in place of 1 um, as the y keepers already are. The keeper only has to hold x low against leakage while ref_in is high after a reset. The cost is 2.5 um² of gate for each keeper. The x nodes re-arm a little faster at every corner, so the pump bench's static error and reset width must be run again at tt, ss and ff. The scratch copy with this change passes at slow_cold:

| Figure (pump bench, scratch copy, schematic) | slow_cold 0.5 V | slow_cold 1.3 V |
|---|---|---|
| up_ua | 72.9 | 73.2 |
| dn_ua | 73.7 | 74.7 |
| reset_ps | 287 | 285 |
| null_offset_ps | 0.69 | 5.83 |
| offset_sens_fs_mv | | -4.45 |
| supply_ua | 320 | 319 |

At the other two crossings that have finished, the same change moves the figures little:

| Figure (pump bench, scratch copy, schematic) | slow_passives_low 0.5 V, as drawn | slow_passives_low 0.5 V, weak keeper | fast_hot_low 1.3 V, as drawn | fast_hot_low 1.3 V, weak keeper |
|---|---|---|---|---|
| null_offset_ps | 4.95 | 4.89 | 6.61 | 6.68 |
| offset_sens_fs_mv | | | 16.65 | 16.77 |
| supply_ua | 382.5 | 386.0 | 379.3 | 383.3 |

## Divider bench

**Cause.** There are two faults in series. The first stops the chain.

- The self-biased first stage of cml_to_cmos has its trip point at 0.77 V, where the regular PMOS (Vsg 0.94 V) sits at threshold. At 2 GHz it swings only 0.43 to 1.10 V. The cross-coupled keepers of the second stage (at 1/3 of the drivers) then hold cp low and cn high. cp swings only -0.01 to 0.43 V and cn 1.09 to 1.72 V, so clk2g stays at 0 V. With no clock, the TSPC stages, the /4 and the retimer stop, and fb stays at 1.71 V. This is the same fault that the note on the retime clock on vreg describes, now on vdd18 at the cold corner. The CML /2 works (i_p 0.88 to 1.33 V), so the oscillator fixture and the reset are not involved.
- With the converter repaired, the chain runs through stage 2 of the retimer (clk2g duty 50.6 %). However, the vreg flop (fb_retime_dff_low) never toggles. Its clock input ck5 is rail to rail on vreg, but the first inverter of the flop's clock buffer pulls ckb up through a regular pfet_01v8 (xmp1) on vreg at 1.35 V. ckb reaches only 0.96 V, so ckd never falls below 0.83 V. The master stays shut and q3 sits at 0 V. The flop first clocks at 92.9 ns, after the bench's 20 mV vreg step.

**Evidence.** The evidence comes from scratch copies of the divider_slow_cold deck. Swings were taken from 20 to 30 ns.

| Node (divider_slow_cold, schematic) | As drawn (V) | Converter repaired (V) |
|---|---|---|
| ap (converter input) | 0.56 to 0.97 | 0.47 to 0.85 |
| bp (converter first stage) | 0.43 to 1.10 | 0.37 to 0.99 |
| cp | -0.01 to 0.43 | 0.05 to 1.18 |
| clk2g | 0.00 | rail to rail |
| xretime.ck5 | -0.08 to 1.52 | -0.08 to 1.52 |
| xretime.xff3.ckb | | -0.07 to 0.96 |
| xretime.xff3.ckd | | 0.83 to 1.51 |
| q3 | stuck | 0.00 |

The bench also printed count_ok = 1 with no fb edge at all. The tprev and tnext measures failed and left stale values behind, so count_ok cannot be trusted without the measures it rests on.

**Fix.** We propose these changes:

- In cml_to_cmos, make the first stage (xmp1, xmp2, xmn1, xmn2) low-threshold, as in the clock converter of fb_retime: pfet_01v8_lvt at 4/0.35 um and nfet_01v8_lvt at 2/0.15 um. The cost is about twice the input gate load behind the 50 fF coupling caps, and more crowbar current in the self-biased stage at ff. The clk2g duty and the converter's share of fb_sens_vdd18 must be taken again at tt, ss and ff.
- In fb_retime_dff_low, make the clock buffer's first pull-up xmp1 a pfet_01v8_lvt at 2/0.35 um, like xmp2. It is on the vreg path, so fb_sens_vreg_fs_mv and setup3 and hold3 must be run again at tt, ss and ff.

The scratch check of both changes together restores the chain but not the supply figures. fb now has an edge every 8.000 ns, and every measure finds its edge. However, the stage 3 clock path on vreg is still far slower than at ss:

| Figure (divider bench, scratch copy fixB, schematic) | slow_cold | ss (note on the phase detector input) |
|---|---|---|
| fb period before the supply steps (ns) | 8.000 | |
| clk2g_duty_pct | 50.6 | |
| setup3_ps, hold3_ps | 289, 164 | 249, 219 |
| fb_sens_vdd18_fs_mv | 201 | 15.3 |
| fb_sens_vreg_fs_mv | 7294 | 1264 |
| count_ok | 0 | 1 |

count_ok reads 0 because the 20 mV vreg step at 92 ns moves the next fb edge by 146 ps, which is more than the check's half of a VCO period. So the vreg flop and the stages around it still need work at -40 C before this bench passes. The next candidates are the regular PMOS devices that remain on vreg in the retimer (xmp10, xmp19, and the flop's master and slave pull-ups).

## Startup bench

**Cause.** The low analog varactor bias (bias_low) is still 68 mV (8.8 %) below its settled value of 0.774 V when start falls at 3.17 us. From there, the 1.5 Mohm tap filter with about 11 pF of decoupling brings it up with a time constant of about 15 us, read from its slope. It would reach the 1 % band only after about 40 us, so t_low finds no crossing in the 6 us run. We see three contributions:

- The start switch across the filter (xlow_start_n and xlow_start_p) passes a level of 0.7 to 0.77 V. At this corner the PMOS is off (Vsg 0.77 V, below its threshold of 0.92 V), and the NMOS with body effect is near threshold at Vgs 0.95 V. The switch therefore closes the gap only in subthreshold. Even with start held to 5.1 us, bias_low stopped at 0.757 V.
- The bandgap and the beta multiplier come up late. vbg appears about 0.7 us after en, and iref_string starts to rise only about 1.2 us after en, where the note on beta-multiplier start-up gives 0.11 to 0.18 us at tt, ss and ff. In the multiplier, pgate falls at only 0.85 V/us while the kick device is on. A wider kick device (4/0.5 um) did not start it sooner, and it left the multiplier at a wrong current. The cause of the late start is not found yet.
- While start is high, the taps draw charging current from the string. When start falls, analog_raw steps up by 20 mV (0.747 to 0.766 V) and iref_string by 12 mV.

It is the circuit, not the measure, that misses the band. The measure is weak in the other direction, though. t_vreg uses the last crossing of the 1 % band, and at this corner vreg leaves the band falling at 2.63 us. It is at 1.248 V at 6 us against 1.333 V at the operating point, so vreg_settle_us (2.53 us) is a false pass. The high tap also only just makes it (t_high is 5.98 us in the 6 us run).

**Evidence.** The evidence comes from a scratch copy of startup_slow_cold.

| Node (startup_slow_cold, schematic) | 2.0 us | 3.15 us (start high) | 3.2 us (start low) | 6.0 us | Operating point |
|---|---|---|---|---|---|
| iref_string (V) | 1.298 | 1.513 | 1.525 | 1.530 | 1.531 |
| analog_raw (V) | 0.656 | 0.747 | 0.766 | 0.773 | 0.774 |
| bias_low (V) | 0.620 | 0.706 | 0.707 | 0.718 | 0.774 |
| vreg (V) | 1.459 | 1.227 | 1.228 | 1.248 | 1.333 |
| start switch current (uA) | 2.24 | 0.63 | 0 | 0 | |

**Fix.** We propose these changes:

- Use low-threshold devices for the low tap's start switch (nfet_01v8_lvt at 0.42/0.15 um and pfet_01v8_lvt at 0.84/0.35 um). The cost is a little more leakage across the 1.5 Mohm filter while it is open, and a small change of the charge step when start falls. In the scratch copy (fix_lvt), bias_low at start release rose from 0.706 to 0.740 V. That alone is not enough: bias_low ends at 0.748 V at 6 us, and t_high then missed the band by 0.2 mV.
- Find the cause of the late multiplier and bandgap start at -40 C, and bring it back to the 0.1 to 0.2 us of the other corners. This gives the string about 1 us more of the start wait. This has not been checked yet.
- If neither is enough, lengthen the start wait at this corner, or widen the band of the analog taps. The bench's own comment puts a quarter band step at about 0.2 V of an analog tap, against 7.7 mV for 1 %. That is a change of the sign-off row and is for the lock's owner to decide.
- Change t_vreg and the other settling measures so that a node which ends outside its band reports a failure and not the time it left the band.
