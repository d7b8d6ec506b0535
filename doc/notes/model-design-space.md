# Design space: amplitude and reach

`model/design_space.py` draws the valid region of maximum varactor capacitance against cross-pair width by the method of "Design of VCOs in Deep Submicron Technologies" (section "Design Method: LCVCOs"). The tuning-range limits come from the band plan (3.65 to 4.40 GHz), the amplitude limit from the top tail code and a coil Q of 10, and the start-up limit from gm of at least 3 times the tank conductance at maximum capacitance. The kit data come from two small ngspice runs of the script, one at tt and 27 C and one at ss and 125 C. Each run holds a cross pair at eleven widths biased at the top code, with vco_p and vco_n at 1.35 V, one unit of each varactor swept from -1.4 to 1.8 V, and two MIM sizes, all read by AC at 4 GHz.

## What failed

The first version counted the pair's output conductance at the balanced bias (1.73 mS a device at 72 um, tt) as tank loss in the amplitude limit. It predicted 420 mV at the top code with Q = 10, against 552 mV from the vco bench at tt on the schematic.

## Cause and fix

In steady oscillation each device is off for about half the cycle and the pair switches the tail current, so the small-signal gds does not load the tank as it does at the balanced point. The amplitude limit now leaves gds out and predicts 548 mV. The start-up limit keeps gds, because start-up is a small-signal condition at the balanced point.

## Check against the vco bench

Prediction from `python3 -m model.design_space` (kit device data, schematic devices) beside the vco bench on the schematic:

| Figure | Prediction | vco bench |
|---|---|---|
| Lowest frequency, band 15 at 0.5 V | 3.587 GHz (tt) | 3.664 to 3.677 GHz over the corners |
| Highest frequency, band 0 at 1.3 V | 4.353 GHz (tt) | 4.420 to 4.513 GHz over the corners |
| Start-up gm a device, top code | 20.4 mS (ss, 5.34 mA tail) | 20.4 mS (ss) |
| Amplitude at the top code, Q = 10 | 548 mV (tt) | 552 mV (tt) |

Start-up gm and amplitude agree within 1%. The predicted reach lies 2 to 3.5% below the bench at both ends, which is about 70 fF a side (6%) more capacitance than the oscillating tank shows. The likeliest cause is the cross pair, which the script has not separated from the rest. Its small-signal capacitance at the balanced point is 168 fF a side, and in large-signal operation each device spends part of the cycle off with little gate capacitance. The method has no term for this, so the sized point plots just above the crossing of the two tuning-range limits (1243 fF against 1175 and 1185 fF) and the script prints sized_point_valid = 0. The bench, which carries the large-signal behaviour, shows the core covering the band plan at every corner. The valid region is narrow, about 60 to 75 um at this varactor ratio of 2.0, so the pair's width has little room to move either way.

## On the extracted core

Since the core is drawn, its schematic holds no wire capacitors and no fixed tank MIM, and the
script reads its parasitic capacitance from that schematic, so it no longer sees the wiring that
the extraction adds. `make plots` (tt, vco and amplitude benches on the extracted core, top code
5.84 mA):

| Figure | Prediction | vco or amplitude bench, extracted core |
|---|---|---|
| Lowest frequency, band 15 at 0.5 V | 4.122 GHz | 3.741 GHz |
| Highest frequency, band 0 at 1.3 V | 5.430 GHz | 4.451 GHz |
| Half the pair's gm, top code | 12.99 mS | 11.69 mS of negative conductance across the tank |
| Amplitude at the top code, Q = 10 | 676 mV | 670 mV |

The reach is now predicted 10 to 22% high, about 1 pF a side of wiring and MIM top-plate
capacitance that the method has no term for. The bench's negative conductance is the pair's gm/2
less its output conductance, so it sits below the predicted gm/2. The amplitude still agrees
within 1%.
