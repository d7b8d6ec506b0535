# VCO sizing

The oscillator is an NMOS cross pair on a 2 nH centre-tapped coil, with the tail current from a 5-bit DAC mirrored off the 20 uA beta-multiplier reference. Every varactor is AC coupled to the tank through a MIM cap and biased from a resistor string that hangs off the reference current, so no varactor voltage depends on vreg. The figures below are design values. The measured ones come from benches/vco.sp on the schematic and are listed at the end.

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

The beta multiplier runs a 4:1 pair at 5.2 uA a branch in weak inversion over 9.3 k of res_high_po, and its output mirror gives 20 uA (19.6 uA at tt, 21.2 uA at ss and 125 C, 19.4 uA at ff and -40 C). The reference flows through a string diode and a 150 k resistor string into the tail diode, so the taps sit at 0.74, 1.16 and 1.48 V at every corner to within 20 mV. A 500 k bleed takes 1.3 uA off the tail diode.

The tail diode is nfet_01v8_lvt W 4 um, L 0.5 um. The DAC unit is W 23.5 um, L 0.5 um, with the fixed part ten units and the trim bits 1, 2, 4, 8 and 16 units behind NMOS switches of 4 um a unit. I = Iu*(10 + code) with Iu near 120 uA, 1.22 to 4.89 mA at tt. The top code is above the planned 4.5 mA because the start-up gm at ss (20.4 mS) needs it.

The cross pair is nfet_01v8_lvt W 72 um, L 0.15 um in 36 fingers. At the top code each device carries about 2.4 mA, with gm of 24 mS at tt and 20 mS at ss. With a coil Q of 10 at the largest capacitance the tank Q is near 7.5 and Rp about 350 ohm differential, so the top code reaches 0.53 to 0.58 V at every corner.

## Bank driver

Each bit is one inverter (nfet W 1 um, pfet W 2 um) on vbank, which is vdd18 through 200 k of res_high_po onto 20 pF of MIM. The corner is 36 kHz at tt, 26 kHz at ss and 47 kHz at ff, with 28.8, 31.1 and 26.5 dB of rejection at 1 MHz (AC of the driver alone). A band bit high drives its varactors to full capacitance, so the frequency falls as the code rises.

## Results

benches/vco.sp on the schematic, run with signoff sim at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 3.670 | 3.677 | 3.663 |
| f_high_ghz | 4.472 | 4.420 | 4.513 |
| overlap_pct | 101 | 96 | 107 |
| band_reach_step | 1.00 | 0.92 | 1.00 |
| kvco_05, 09, 13 (MHz/V) | 122, 110, 115 | 112, 105, 96 | 130, 114, 136 |
| kvco_ratio | 1.12 | 1.16 | 1.20 |
| push_vreg_mhz_v | 4.3 | 13.4 | 3.6 |
| push_bank_mhz_v | 0.96 | 0.56 | 1.22 |
| startup_gm_ms | 24.2 | 20.4 | 28.4 |
| amp_top_mv | 552 | 533 | 576 |
| trip_mv | 417 | 408 | 424 |
| amp_top_margin_mv | 134 | 125 | 152 |
| tail_top_ma, tail_bottom_ma | 4.89, 1.22 | 5.34, 1.35 | 4.75, 1.18 |
| trim_table, vco_ma | 14, 3.09 | 16, 3.60 | 11, 2.65 |
| f_search_shift_mhz | 68 | 46 | 95 |

The band table and the gains are taken at trim_table, the code that gives about 0.45 V at band 7. The lock band is band 8 at every corner (4.001, 3.990 and 4.010 GHz at 0.9 V). trip_mv is measured in the tank, where the detector trips 8 to 24 mV above its 400 mV design because the tank waveform is not a sine.

Two scratch checks outside the bench: at ss with vreg at 1.30 V the top code still gives gm 20.4 mS and 0.533 V at the largest capacitance with Q = 10. At ff in bypass (vreg 1.89 V) at the trimmed code on band 0, the amplitude is 0.535 V and the largest gate-source, gate-drain and drain-source voltages of the cross pair are 1.11, 1.07 and 1.11 V.
