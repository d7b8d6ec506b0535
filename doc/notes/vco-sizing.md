# VCO sizing

The oscillator is an NMOS cross pair on a 2 nH centre-tapped coil, with the tail current from a 5-bit DAC mirrored off the 20 uA beta-multiplier reference. Every varactor is AC coupled to the tank through a MIM cap and biased from a resistor string with its own 40 uA reference, so no varactor voltage depends on vreg. The figures below are design values. The measured ones come from benches/vco.sp on the schematic and are listed at the end.

## Tank

The coil is two uncoupled 1 nH halves with 30 fF of oxide and 400 ohm of substrate at each end. Its series resistance is set from the target Q (4.2 ohm for Q = 11 at 27 C, 4.7 ohm for Q = 10) and carries a temperature coefficient that gives Q of 12, 11 and 10 at -40, 27 and 125 C. A bench forces Q with the qfix parameter.

At 4.0 GHz the tank needs 0.79 pF across it, or 1.56 pF from each side to the virtual ground. The bands run from 1.31 pF (4.40 GHz) to 1.83 pF (3.70 GHz) a side. The fixed part at band 0 is made up of:

| Part | Capacitance a side |
|---|---|
| Cross pair (Cgs, Cgd counted four times, Cdb) | about 140 fF |
| Bank in its minimum state (330 varactor units) | about 425 fF |
| Analog pairs at 0.9 V | about 230 fF |
| Divider, buffer and detector inputs, wires, coil oxide | about 90 fF |
| Fixed MIM, 236 fF across the tank | 472 fF |

The fixed MIM was trimmed against the simulated frequency, which also carries the loads' and the tail's large-signal effects.

## Bank

The bank uses sky130_fd_pr__cap_var_lvt, W 1 um, L 0.35 um, which gives 3.96 fF full and 1.44 fF minimum a unit at 4 GHz, with Q of 14 and 74. A 3x coupling cap turns that into 2.97 and 1.29 fF, a step of 1.69 fF a unit. The LSB pair has 22 units a side, so the step is 37 fF a side, 1.1% of frequency (45 MHz) at 4 GHz, and the binary weights are 22, 44, 88 and 176 units. The gates sit at 1.16 V from the string. A drive at 0 V gives +1.16 V gate to well and a drive at vbank gives -0.64 V, both outside the lvt varactor's 0.1 to 0.7 V transition by more than the gate swing at the trimmed amplitude (0.34 V full, 0.40 V minimum). Each drive node has a MIM to vss of the coupling cap's size, so the 2f common-mode current of the pair does not flow into the inverter.

## Analog varactors

Two pairs of sky130_fd_pr__cap_var_hvt, W 1 um, L 0.25 um, 58 units a side each, have their wells on vctrl and their gates coupled through 800 fF (6x) and biased at 0.74 and 1.48 V. The hvt device has a wider transition and a Q near 20 inside it, where the lvt device drops to 5. Each pair's C-V slope, widened by the gate swing, peaks about 0.3 V below its bias, so the two peaks sit at 0.45 and 1.2 V of vctrl and the sum is flat to about 1.2:1 over 0.5 to 1.3 V. The expected gain is Kvco = f/(2C) dC/dV with about 85 fF/V a side, 110 MHz/V at 4 GHz.

## Tail DAC and bias

The beta multiplier runs a 4:1 pair at about 5 uA a branch in weak inversion over 9.3 k of res_high_po, with a cascode on the large device. It has two outputs: 20 uA into the tail diode (iref_tail) and 40 uA into the varactor string (iref_string). The string runs through a diode and 75 k of resistors into a second diode, so the taps sit at 0.74, 1.16 and 1.48 V. A 500 k bleed takes 1.3 uA off the tail diode, and a 250 k bleed gives the string's lower diode a DC path.

The tail diode is nfet_01v8_lvt W 4 um, L 0.5 um. The DAC gates sit behind a 1 Mohm filter with 26 pF (about 5 kHz), and the analog taps behind 1.5 Mohm filters, because ripple and noise of the reference reach the frequency through them (beta_bias-supply-ripple.md). Start shorts every filter (vco_core-start-switches.md). The DAC unit is W 23.5 um, L 0.5 um, with the fixed part ten units and the trim bits 1, 2, 4, 8 and 16 units behind NMOS switches of 4 um a unit. I = Iu*(10 + code) with Iu near 120 uA, 1.22 to 4.88 mA at tt. The top code is above the planned 4.5 mA because the start-up gm at ss needs it.

The cross pair is nfet_01v8_lvt W 72 um, L 0.15 um in 36 fingers. At the top code each device carries about 2.4 mA, with gm of 24 mS at tt and 20 mS at ss. With a coil Q of 10 at the largest capacitance the tank Q is near 7.5 and Rp about 350 ohm differential, so the top code reaches 0.53 to 0.58 V at every corner.

## Bank driver

Each bit is one inverter (nfet W 1 um, pfet W 2 um) on vbank, which is vdd18 through 200 k of res_high_po onto 20 pF of MIM. A PMOS switch shorts the filter while start is high (bank_driver-start-switch.md). The corner is 36 kHz at tt, 26 kHz at ss and 47 kHz at ff, with 28.8, 31.1 and 26.5 dB of rejection at 1 MHz (AC of the driver alone). A band bit high drives its varactors to full capacitance, so the frequency falls as the code rises.

## Results

benches/vco.sp on the schematic, run with signoff sim at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 3.683 | 3.688 | 3.678 |
| f_high_ghz | 4.488 | 4.428 | 4.529 |
| overlap_pct | 103 | 97 | 109 |
| band_reach_step | 1.01 | 0.93 | 1.02 |
| kvco_05, 09, 13 (MHz/V) | 124, 112, 116 | 112, 107, 94 | 128, 112, 133 |
| kvco_ratio | 1.11 | 1.18 | 1.19 |
| push_vreg_mhz_v | 2.5 | 11.9 | 5.6 |
| push_bank_mhz_v | 0.76 | 0.58 | 0.89 |
| startup_gm_ms | 24.2 | 20.6 | 28.0 |
| amp_top_mv | 557 | 549 | 569 |
| trip_mv | 412 | 402 | 418 |
| amp_top_margin_mv | 145 | 148 | 151 |
| amp_top_bypass_mv, trip_bypass_mv | 555, 408 | 552, 399 | 576, 412 |
| amp_top_margin_bypass_mv | 147 | 153 | 164 |
| bypass_stress_v (cross pair alone) | 1.20 (1.19) | 1.25 (1.25) | 1.34 (1.14) |
| tail_top_ma, tail_bottom_ma | 4.88, 1.22 | 5.48, 1.38 | 4.59, 1.15 |
| trim_table, vco_ma | 14, 3.00 | 16, 3.61 | 12, 2.59 |
| lock_band | 8 | 8 | 9 |
| f_search_shift_mhz | 71 | 49 | 95 |

The band table and the gains are taken at trim_table, the code that gives about 0.45 V at band 7. trip_mv is measured in the tank, where the detector trips 8 to 18 mV above its 400 mV design because the tank waveform is not a sine. The bypass figures are taken with vreg at the corner's rail. bypass_stress_v is the largest gate-source, gate-drain or drain-source voltage of the cross pair, the varactors and the trim switches over a cycle, on band 0 at 1.3 V, at the code that just clears the bypass trip on the lock band. At ff the largest is the tail node at its peak (1.34 V) against the grounded gate of an off trim switch.
