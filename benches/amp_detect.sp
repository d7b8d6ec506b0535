Amplitude detector, comparator and output buffer

.include $ROOT/benches/retimer_load.spice

.param vreg_dc=1.35 r_tank=200 f_detect=4e9 f_buffer=4.1e9 amp_buffer=0.30

* SUPPLIES
* A fixed 1.35 V stands in for the regulator, whose own bench covers its accuracy.
vdd18 vdd18 0 {vdd}
vdd18_comparator vdd18_comparator 0 {vdd}
vdd18_retimer vdd18_retimer 0 {vdd}
vreg vreg 0 {vreg_dc}
ven en 0 {vdd}
vstart start 0 0

* TRIP REFERENCE
* The bandgap has its own rail, and the detector's follower shares the comparator's, so the
* buffer's current is read alone.
vdd18_reference vdd18_reference 0 {vdd}
xbandgap vbg en vdd18_reference 0 bandgap
cw_vbg vbg 0 15f   $ wire

* TANK AMPLITUDE
* Steps 0.50 to 0.35 V and back for settling, then a ramp down and up through the trip at
* 0.2 mV/ns. The ramp turns at 0.34 V, because at ss, 1.71 V and -40 C the trip is near 0.378 V
* and amp_low rose only after a turn at 0.37 V (doc/notes/amp_detect-trip-ramp.md).
vamplitude amplitude 0 pwl(0 0.50 100n 0.50 100.1n 0.35 250n 0.35 250.1n 0.50 350n 0.50 350.1n 0.43 400n 0.43
+ 850n 0.34 1300n 0.43)

* DETECTOR AND COMPARATOR
* The tank is driven through its resonant resistance, 200 ohm a side.
bdetect_p detect_src_p 0 v = {vreg_dc} + v(amplitude)*sin(2*pi*f_detect*time)
bdetect_n detect_src_n 0 v = {vreg_dc} - v(amplitude)*sin(2*pi*f_detect*time)
rdetect_p detect_src_p tank_p {r_tank}
rdetect_n detect_src_n tank_n {r_tank}
xdetector tank_p tank_n vpeak vthresh vbg vreg vdd18_comparator 0 peak_detector
xcomparator vpeak vthresh amp_low vdd18_comparator 0 amp_comparator

* OUTPUT BUFFER
* Driven only for the first 100 ns, so the long ramp does not carry it.
bbuffer_p buffer_src_p 0 v = {vreg_dc} + (time < 100n ? amp_buffer : 0)*sin(2*pi*f_buffer*time)
bbuffer_n buffer_src_n 0 v = {vreg_dc} - (time < 100n ? amp_buffer : 0)*sin(2*pi*f_buffer*time)
rbuffer_p buffer_src_p buffer_in_p {r_tank}
rbuffer_n buffer_src_n buffer_in_n {r_tank}
xbuffer buffer_in_p buffer_in_n clk_p clk_n start vdd18 0 cml_buffer
xretimer clk_p clk_n vdd18_retimer 0 retimer_load

* SETTLING PROBE
* A 1 ns average of vpeak removes the 8 GHz ripple before the settling test.
esense sense 0 vpeak 0 1
rsense sense sense_avg 1k
csense sense_avg 0 1p

.option method=trap
.control
tran 5p 1300n

* BUFFER
meas tran high_p max v(clk_p) from=80n to=100n
meas tran low_p min v(clk_p) from=80n to=100n
meas tran high_n max v(clk_n) from=80n to=100n
meas tran low_n min v(clk_n) from=80n to=100n
meas tran buffer_current avg i(vdd18) from=80n to=100n
let swing_p = (high_p - low_p)/2
let swing_n = (high_n - low_n)/2
let buffer_swing_mv = 500*(swing_p + swing_n - abs(swing_p - swing_n))
let buffer_ma = -1000*buffer_current

* SETTLING
* Settled when the averaged vpeak stays within 2 mV (about 3 mV of amplitude) of its final value.
meas tran final_low avg v(sense_avg) from=200n to=250n
meas tran final_high avg v(sense_avg) from=300n to=350n
let band_low = final_low + 0.002
let band_high = final_high - 0.002
meas tran settled_fall when v(sense_avg)=$&band_low cross=last from=100n to=250n
meas tran settled_rise when v(sense_avg)=$&band_high cross=last from=250n to=350n
let settle_fall = settled_fall - 100n
let settle_rise = settled_rise - 250n
let detect_settle_ns = 0.5e9*(settle_fall + settle_rise + abs(settle_fall - settle_rise))

* TRIP
* The comparator lags the ramp by the same amount each way, so the mean of the
* two crossings is the static trip.
let half_rail = 0.5*v(vdd18_comparator)[0]
meas tran crossing_fall when v(amp_low)=$&half_rail rise=1 from=400n to=850n
meas tran crossing_rise when v(amp_low)=$&half_rail fall=1 from=850n to=1300n
meas tran trip_fall find v(amplitude) at=crossing_fall
meas tran trip_rise find v(amplitude) at=crossing_rise
let trip_mv = 500*(trip_fall + trip_rise)
let trip_falling_mv = 1000*trip_fall

* DETECTOR AND COMPARATOR CURRENT
meas tran detector_current avg i(vreg) from=400n to=1300n
meas tran comparator_current avg i(vdd18_comparator) from=400n to=1300n
let detect_ua = -1e6*(detector_current + comparator_current)

print trip_mv trip_falling_mv detect_settle_ns buffer_swing_mv buffer_ma detect_ua
rusage
.endc
.end
