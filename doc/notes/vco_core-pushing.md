# VCO core: pushing from vreg and from the bank rail

The first bank used cap_var_hvt. Its minimum-capacitance region still falls by 2 to 3% a volt 1 V beyond the transition (the model's second tanh term has a 0.35 V slope), so the frequency moved 13 MHz/V with vbank at the lock band against the 3 MHz/V limit. Moving the gate bias 0.25 V deeper lowered it only to 10 MHz/V. The bank now uses cap_var_lvt, whose minimum region is flat to about 0.4%/V.

With the drive nodes held only by the bank driver's inverters, the frequency also depended on the inverters' output resistance, through the 2f common-mode current of each pair, and vreg pushed the frequency by about 60 MHz/V at tt. A linear 2 pF on the tail node first brought that to 10 MHz/V. Decoupling each drive node to vss with a MIM of the coupling cap's size then moved the band frequencies by about 70 MHz, brought push_bank from 2.9 to 1.1 MHz/V at the lock band and push_vreg to 5 MHz/V without the tail capacitor, which was removed.

Final figures (vco bench, schematic): push_vreg 4.3, 13.4 and 3.6 MHz/V and push_bank 0.96, 0.56 and 1.22 MHz/V at tt, ss and ff.
