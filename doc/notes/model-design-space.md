# Design space: amplitude and reach

`model/design_space.py` draws the valid region of maximum varactor capacitance against cross-pair width by the method of "Design of VCOs in Deep Submicron Technologies" (section "Design Method: LCVCOs"), and predicts the vco and amplitude benches' figures for the sized core. The tuning-range limits are the specification's band_low and band_high rows (3.90 and 4.10 GHz), the amplitude limit is 0.45 V at the top tail code with a coil Q of 10, and the start-up limit is gm - gds of at least 3 times the tank loss at maximum capacitance, as the startup_margin row counts it. The architecture's coarse range at tt (3.65 to 4.40 GHz) is drawn dashed.

The kit data come from small ngspice runs of the script: the pair at eleven widths, one unit of each varactor from -1.4 to 1.8 V, two MIM sizes, the gates' bias resistors, the tail DAC and the divider, buffer and detector inputs, all by AC at 4 GHz (tt and ss), and the sized pair in large signal at the trim codes it needs (tt).

## Tank capacitance

A side, C = C_fixed + C_pair(A) + the varactor branches, with C_fixed = C_node + C_ox + C_load + C_load,wire. Each branch is the coupling MIM and its top plate in series with the varactor, its gate wiring and its bias resistor. The wiring is read from the extracted core (build/extracted_merged/vco_core.spice, the netlist the vco run simulated) and averaged over the two halves. A capacitor to the other half counts twice, one to any other node once.

| Term | fF a side | Source |
|---|---|---|
| Tank-node wiring (C_node) | 134.6 | extracted, to ground, the tail and twice to vco_n |
| MIM top plates, beside the coupling MIMs | 259.9 in all | extracted |
| Gate wiring, beside the varactors | 420.3 in all | extracted, mostly gate to well |
| Coil oxide | 30 | circuits/coil.spice |
| Divider, buffer and detector inputs | 34.4 | kit AC run of their cells at 1.35 V |
| Wire to the loads | 6 | benches/vco_fixture.spice |
| Cross pair at balanced bias | 168.2 | kit AC run, tt |
| Cross pair oscillating, trim 10 at 0.45 V | 106 | kit large-signal run |

In oscillation each device is off for part of the cycle, so the pair shows 0.55 to 0.9 times its balanced-bias capacitance between 0.3 and 0.6 V. The large-signal run drives the sized pair with a differential sine at 4 GHz from an ideal tail current with the tail's capacitance at that trim code (143.6 fF of extracted wiring and the DAC's devices, 547 fF at code 9 and 1004 fF at code 31). The fundamental of its current gives C_pair(A) and the pair's negative conductance. The amplitude is where that conductance cancels the tank loss, which counts the coil from its own equations (its Q falls to 9.6 at 3.66 GHz for Q = 10 at 4 GHz), the varactors with their bias resistors, and the loads. The tuning table is taken at the trim code the vco bench would choose.

## Check against the benches

Model from `python3 -m model.design_space` (kit runs of 25 CPU-s) beside `signoff sim signoff/pll.toml vco --corner tt` (build/runs/vco_tt, 271 CPU-s) and `... amplitude --corner tt` (build/runs/amp_tt, 108 CPU-s), both on the extracted core:

| Figure | Model | Bench | Difference |
|---|---|---|---|
| f_low_ghz | 3.747 | 3.741 | +0.16% |
| f_high_ghz | 4.450 | 4.451 | -0.03% |
| overlap_pct | 94.2 | 100.7 | -6.45% |
| band_reach_step | 1.010 | 1.010 | 0.00% |
| kvco_05_mhz_v | 106.5 | 110.9 | -4.03% |
| kvco_09_mhz_v | 94.19 | 93.73 | +0.49% |
| kvco_13_mhz_v | 103.7 | 102.7 | +0.89% |
| kvco_ratio | 1.130 | 1.184 | -4.50% |
| core_conductance_ms | 12.05 | 11.69 | +3.03% |
| tank_loss_ms | 0.720 | 0.716 | +0.67% |
| startup_margin | 4.05 | 3.92 | +3.35% |
| margin_f_ghz (small signal) | 3.675 | 3.665 | +0.28% |
| amp_top_mv | 664.3 | 670.2 | -0.88% |
| lock_band | 9 | 9 | |
| trim_table | 10 | 9 | |

Every figure but the band overlap agrees within 5%. The overlap is least from band 7 to 8, where the top bank bit replaces the three below it, and it is the sum of band 7's reach below 0.9 V and band 8's reach above, less the step, over the step. The method puts that step 2.6% high (43.8 against 42.7 MHz) and band 8's reach above 0.9 V 2.5% low (42.1 against 43.2 MHz), and the quotient turns these into -6.5%. The bench's trim code is 9 against our 10; at code 9 the overlap is 94.8% (-5.9%) and the oscillator gains agree within 3.3%. The overlap and the gain ratio also move by a few percent for 10 mV at the varactor gates. With the gate biases of the vco run's operating point (bias_high 1.468, bias_low 0.738 and bias_bank 1.152 V, where the script takes 1.48, 0.74 and 1.16 V) the overlap comes to -4.3% and the gain ratio to -6.2%, so we keep the design values and do not read the biases from the bench. tests/test_design_space.py holds the agreement with this run's figures and marks the overlap as an expected failure.

## Sized core

The sized core lies inside the valid region (1500 fF against 1354 to 1927 fF at 72 um). It reaches the top of the architecture's coarse range but not its bottom: 1590 fF would be needed for 3.65 GHz, and the vco bench gives 3.741 GHz at tt, which still meets band_low.

## How the large-signal term was found

With the wiring and loads in place the small-signal model agrees with AC runs of the vco run's own deck at trim code 9 within 0.3% at bands 0, 7, 14 and 15. The bench's transient frequencies sit 1 to 2% above these AC resonances. Driving the extracted core and loads with sines in that deck showed their capacitance falling by 28 to 69 fF between 0.4 and 0.56 V, and the pair alone with its tail capacitance accounts for most of this. These AC and driven runs were scratch decks and are not kept.
