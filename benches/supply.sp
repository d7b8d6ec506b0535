Oscillator frequency modulation by ripple on the 1.8 V rail, regulator in use

.param band_lock=8 kick_amp=5m

* SUPPLY
* One rail feeds every block. The ripple is ripple_v*sin(2*pi*ripple_hz*t) from time zero.
vsup vdd18 0 dc {vdd} sin({vdd} {ripple_v} {ripple_hz} 0 0 0)

* CONTROLS
ven en 0 {vdd}
vstart start 0 0
vbypass bypass 0 0

* CONTROL VOLTAGE
* A 1 Mohm pump stand-in charges the real loop filter, so vctrl is a DC level with
* the filter's impedance at the tank frequency.
vctrl_set vctrl_src 0 0.9
rpump vctrl_src vctrl 1meg
xfilter vctrl 0 loop_filter

* CODES
vband0 band0 0 {(band_lock - 2*floor(band_lock/2))*vdd}
vband1 band1 0 {(floor(band_lock/2) - 2*floor(band_lock/4))*vdd}
vband2 band2 0 {(floor(band_lock/4) - 2*floor(band_lock/8))*vdd}
vband3 band3 0 {floor(band_lock/8)*vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}

* REFERENCES AND REGULATOR
xbandgap vbg en vdd18 0 bandgap
xbias iref_tail iref_string en vdd18 0 beta_bias
xldo vreg vbg en start bypass vdd18 0 ldo

* OSCILLATOR
xcoil vco_p vco_n vreg coil
xcore vco_p vco_n vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 dac_gate bias_high bias_low bias_bank 0 vco_core
xvco_bias vreg iref_tail iref_string start dac_gate bias_high bias_low bias_bank drive0 drive1 drive2 drive3 vdd18 0 vco_bias
xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18 0 bank_driver

* LOADS
xdivider vco_p vco_n i_p i_n q_p q_n vreg 0 cml_div2
xtocmos i_p i_n clk2g vdd18 0 cml_to_cmos
xbuffer vco_p vco_n clk_out_p clk_out_n start vdd18 0 cml_buffer
xretimer clk_out_p clk_out_n vdd18 0 retimer_load
xdetector vco_p vco_n vpeak vthresh vbg vreg vdd18 0 peak_detector
xcomparator vpeak vthresh amp_low vdd18 0 amp_comparator
.include $ROOT/benches/retimer_load.spice

* WIRE LOADS
cw_vco_p vco_p 0 6f      $ wire, tank to divider, buffer and detector
cw_vco_n vco_n 0 6f      $ wire
cw_vctrl vctrl 0 8f      $ wire
cw_vbg vbg 0 15f         $ wire, bandgap to regulator and pump
cw_iref iref_tail 0 10f  $ wire
cw_string iref_string 0 10f  $ wire
cw_q_p q_p 0 3f          $ wire, to the retimer
cw_q_n q_n 0 3f          $ wire
cw_clk2g clk2g 0 3f      $ wire

* OPERATING POINT
* As in the vco bench's fixture, the first Newton iterate can lift the varactor bias nets far
* enough for the kit varactor's cosh to overflow, so the op starts them near their settled
* values. The settled op is the same with or without them (tt, a scratch op of this deck).
.nodeset v(bias_high)=1.5 v(bias_bank)=1.15 v(bias_low)=0.75 v(dac_gate)=0.65 v(iref_string)=1.5

* START
* A short current pulse into one side starts the tank.
ikick vco_p 0 pulse(0 {kick_amp} 0.1n 20p 20p 0.1n 1)

.control
set num_threads=1
option method=trap

* BAND AND TRIM
* Bands 7, 8 and 9 are each run at the top code, trimmed to about 0.45 V, where the amplitude
* trim leaves the tank, by scaling with the tail current Iu*(10 + code), and run again. The
* band whose trimmed frequency is nearest 4.0 GHz is kept.
op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"
let step_time = 1/(52*4.2e9)
set step_value = "$&step_time"
setplot const
let try_f = vector(3)
let try_trim = vector(3)
foreach slot 0 1 2
  let band_try = 7 + $slot
  let level = (band_try - 2*floor(band_try/2))*$vdd_value
  alter vband0 dc = $&level
  let level = (floor(band_try/2) - 2*floor(band_try/4))*$vdd_value
  alter vband1 dc = $&level
  let level = (floor(band_try/4) - 2*floor(band_try/8))*$vdd_value
  alter vband2 dc = $&level
  let level = floor(band_try/8)*$vdd_value
  alter vband3 dc = $&level
  alter vtrim0 dc = $vdd_value
  alter vtrim1 dc = $vdd_value
  alter vtrim2 dc = $vdd_value
  alter vtrim3 dc = $vdd_value
  alter vtrim4 dc = $vdd_value
  tran $step_value 12n 0 $step_value
  meas tran swing_high max v(vco_p) from=8n
  meas tran swing_low min v(vco_p) from=8n
  let amp_top = (swing_high - swing_low)/2
  let trim_code = floor(41*0.45/amp_top - 10 + 0.5)
  let trim_code = (trim_code gt 31)*31 + (trim_code le 31)*trim_code
  let trim_code = (trim_code ge 0)*trim_code
  let level = (trim_code - 2*floor(trim_code/2))*$vdd_value
  alter vtrim0 dc = $&level
  let level = (floor(trim_code/2) - 2*floor(trim_code/4))*$vdd_value
  alter vtrim1 dc = $&level
  let level = (floor(trim_code/4) - 2*floor(trim_code/8))*$vdd_value
  alter vtrim2 dc = $&level
  let level = (floor(trim_code/8) - 2*floor(trim_code/16))*$vdd_value
  alter vtrim3 dc = $&level
  let level = floor(trim_code/16)*$vdd_value
  alter vtrim4 dc = $&level
  let const.try_trim[$slot] = trim_code
  tran $step_value 12n 0 $step_value
  let vd = v(vco_p) - v(vco_n)
  meas tran edge_first when vd=0 rise=1 td=5n
  meas tran edge_last when vd=0 rise=21 td=5n
  let const.try_f[$slot] = 20/(edge_last - edge_first)
end
setplot const
let distance = abs(try_f - 4.0e9)
let pick = 0
if distance[1] lt distance[pick]
  let pick = 1
end
if distance[2] lt distance[pick]
  let pick = 2
end
let band_pick = 7 + pick
let trim_code = try_trim[pick]
set band_value = "$&band_pick"
set trim_value = "$&trim_code"
let level = (band_pick - 2*floor(band_pick/2))*$vdd_value
alter vband0 dc = $&level
let level = (floor(band_pick/2) - 2*floor(band_pick/4))*$vdd_value
alter vband1 dc = $&level
let level = (floor(band_pick/4) - 2*floor(band_pick/8))*$vdd_value
alter vband2 dc = $&level
let level = floor(band_pick/8)*$vdd_value
alter vband3 dc = $&level
let level = (trim_code - 2*floor(trim_code/2))*$vdd_value
alter vtrim0 dc = $&level
let level = (floor(trim_code/2) - 2*floor(trim_code/4))*$vdd_value
alter vtrim1 dc = $&level
let level = (floor(trim_code/4) - 2*floor(trim_code/8))*$vdd_value
alter vtrim2 dc = $&level
let level = (floor(trim_code/8) - 2*floor(trim_code/16))*$vdd_value
alter vtrim3 dc = $&level
let level = floor(trim_code/16)*$vdd_value
alter vtrim4 dc = $&level

* RIPPLE RUN
* 1.27 us at 52 steps a cycle of 4.2 GHz. The fit in benches/supply_fit.py takes the one
* ripple period from 0.25 us, because the frequency is still settling from the kick by tens of
* kHz until about 0.2 us, which would leak into the ripple terms of a fit over one period.
tran $step_value 1.27u 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran swing_high max v(vco_p) from=0.25u
meas tran swing_low min v(vco_p) from=0.25u
meas tran edge_first when vd=0 rise=1 td=0.25u
meas tran edge_last when vd=0 rise=2001 td=0.25u
meas tran vreg_ripple_high max v(vreg) from=0.25u
meas tran vreg_ripple_low min v(vreg) from=0.25u
let supply_ghz = 2e-6/(edge_last - edge_first)
let supply_amp_mv = 500*(swing_high - swing_low)
let vreg_ripple_mv = 500*(vreg_ripple_high - vreg_ripple_low)
let supply_trim = $trim_value
let supply_band = $band_value
set wr_singlescale
wrdata supply_tank.txt vd
print supply_ghz supply_amp_mv supply_band supply_trim vreg_ripple_mv
rusage
.endc
.end
