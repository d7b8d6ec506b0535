# Bandgap amplifier offset and start-up

The first amplifier was a five-transistor OTA with PMOS inputs. At 125 C the input common mode falls to 0.55 V, and the input on the output side went into triode, which gave up to 24 mV of offset between the two emitters and a vbg that ran away above 110 C at ff. The amplifier now has both input drains on NMOS diodes and a mirrored output, so the inputs see equal drain voltages.

The start-up transistor first pulled pg straight to ground. The mirrors then ran far above their final current and charged vbg to the rail while the slow amplifier caught up, with a peak of 1.8 V on a 6 pF load. A resistor in the pull-down path now limits the kick to a few uA, and vbg rose without overshoot into the regulator's filter, which we had counted as 2 pF. With that load, vbg was within 1% of its final value 1.4 us after en at tt and 2.1 us at ss (bandgap alone with 2 pF, schematic), which is what sets the start-up time of the regulator.

The filter's real load at ss is 3.0 pF, and the joints inside its resistors held vbg 0.65% low when START ended at ss. The output mirror now has six units (14.4 uA) and the output resistor is 83 kohm, and start shorts the joints too (`doc/attempts/start_settle-2.md`). At ff vbg now overshoots to 1.248 V for about 20 ns at 0.54 us, before the regulator runs (startup bench, ff, schematic).

An ideal loop break at pg removed the load of the mirror gates from the amplifier output and predicted a negative phase margin that the transient did not show. We checked the margin with a current step into pg instead, which gives under 3% overshoot with the 0.8 pF compensation cap at every corner.
