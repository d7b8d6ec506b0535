# Amplitude comparator: decision time

The first comparator was a two-stage amplifier with a mirror load and a common-source second stage, at about 1 uA a branch. The second stage's input device (W 4 um, L 4 um) loaded the first stage output with over 100 fF. On the detector, an amplitude 10 mV above the trip had not cleared amp_low 50 ns after the tank had settled, and the tail-current trim waits only 16 logic cycles (256 ns) a code.

We replaced it by a mirror amplifier: the input pair's diode loads are copied to a high-impedance decision node that carries only drain and inverter capacitance. With 4.6 uA in the pair the response at tt (schematic, detector driven by a 4 GHz tank) is 136 ns for an amplitude 1.6 mV below the trip, 89 ns for 3.6 mV and 55 ns for 8.6 mV. The offset over ten mismatch samples is at most 5.9 mV at tt, ss and ff.

The comparator lags a falling amplitude, so the level at which the trim sees amp_low rise (trip_falling_mv) sits 6 to 8 mV below the static trip (trip_mv) at the ramp rate of the bench, 0.1 mV/ns.
