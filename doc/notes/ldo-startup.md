# LDO start-up under load

With the VCO load of 4.9 mA on vreg from the moment en rises, the first version never started. The load mirror sits in triode while vreg is low and looks like a few tens of ohms, the fast amplifier can move v1 by only its tail current times the v1 resistor (about 0.5 V), and the integrator that holds the DC point slews its 4 pF at 0.1 uA. vreg stayed near 40 mV for the whole 8 us run at tt, with trim creeping up at 25 mV/us.

We now add a second integrator tail (xmi_boost) while start is high, so trim reaches its loaded value inside the start wait. The integrator input pair had to be widened enough to pass that current. With it, vreg is within 1% of its steady value 1.4 to 2.6 us after en (ldo bench, tt ss ff, schematic).

Two side effects cost us time:

- With the integrator reading vref, the step on its common source when the boost turns off was coupled onto the held filter cap through the input gates and gave a 4 mV step in vref. Keeping the input pair small (2/1 um) with its well on csi brings it down to about 2 mV.
- The integrator offset differs between the boosted and the slow tail, which we put down to the different drain voltages of its input pair in the two states. vreg moves by 6 to 8 mV over the few us after start falls and then recovers slowly (vreg_step_mv in the ldo bench). This stays inside the 1% settling band at every corner.

We also tried feeding the integrator from vbg instead of vref. It removed the vref step but brought bandgap noise through the integrator path to 770 nV/rtHz at 100 kHz, so we went back to vref.
