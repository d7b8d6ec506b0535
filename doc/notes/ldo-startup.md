# LDO start-up under load

With the VCO load of 4.9 mA on vreg from the moment en rises, the first version never started. The load mirror sits in triode while vreg is low and looks like a few tens of ohms, the fast amplifier can move v1 by only its tail current times the v1 resistor (about 0.5 V), and the integrator that holds the DC point slews its 4 pF at 0.1 uA. vreg stayed near 40 mV for the whole 8 us run at tt, with trim creeping up at 25 mV/us.

We now add a second integrator tail (xmi_boost) while start is high, so trim reaches its loaded value inside the start wait. The integrator input pair had to be widened enough to pass that current. With it, vreg is within 1% of its steady value 1.4 to 2.6 us after en (ldo bench, tt ss ff, schematic).

Two side effects cost us time:

- With the integrator reading vref, the step on its common source when the boost turns off was coupled onto the held filter cap through the input gates and gave a 4 mV step in vref. Keeping the input pair small (2/1 um) with its well on csi brings it down to about 2 mV.
- The integrator offset differs between the boosted and the slow tail, which we put down to the different drain voltages of its input pair in the two states. vreg moves by 6 to 8 mV over the few us after start falls and then recovers slowly (vreg_step_mv in the ldo bench). This stays inside the 1% settling band at every corner.

We also tried feeding the integrator from vbg instead of vref. It removed the vref step but brought bandgap noise through the integrator path to 770 nV/rtHz at 100 kHz, so we went back to vref.

## Settling at ss with the oscillator bias

In the startup bench at ss, vreg was still 1.15 % low 6 us after en, against the 3 us of start_settle. vbg was 0.65 % below its final value when START ended, although the bandgap core had settled 1.2 us after en. The start switches shorted the filter at vbg, filt_mid and vref, but not at the joints filt_a and filt_c inside each 8.5 M resistor. Each joint holds the poly capacitance of a segment and charged through 2 M, so it held vbg low during START and was still 27 mV below vref when START fell. It then pulled vref down by 3.3 mV, which is most of the fall after START that we had put down to the integrator. The filter also loads vbg with 3.0 pF at ss, not the 2 pF it was sized for. bias_bank missed too (3.13 us), because vreg was still ramping at the end of START and the ramp's current through the bank's coupling caps lifted the bias string.

Start now shorts the joints as well (xsw3 and xsw4). Both switches sit between filter nodes, because a third PMOS well junction on vref cost 0.4 to 0.65 dB of rejection at 1 MHz. The bandgap's output has 6 units into 83 k instead of 4 into 124 k, which costs 4.8 uA. The startup bench now gives 2.28, 2.59 and 1.90 us at tt, ss and ff, and the ldo bench gives vreg_settle_us of 1.62, 2.14 and 1.14 us and a step after START of 6.1, 5.1 and 8.1 mV (runs and figures in doc/attempts/start_settle-1.md and -2.md). The remaining step is the integrator's offset change on leaving boost.
