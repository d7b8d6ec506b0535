Control voltage window comparator thresholds, current and settling

.param kramp=1 kstep=0 vhold_dc=0
.param high_up=1.2 high_down=1.18 low_down=0.6 low_up=0.62
.options method=trap reltol=1e-4

* SUPPLIES
* The output flip-flops have their own rail, so vsupply carries the cell alone. An ideal 1.2 V
* stands in for vbg, because the cell loads it with gates only and the bandgap has its own bench.
vsupply vdd18 0 {vdd}
vlogic vlogic 0 {vdd}
vbgsrc vbg 0 1.2
ven en 0 {vdd}

* CONTROL VOLTAGE
* Three sources in series: a level for the operating points and the AC run, the quasi-static
* ramp 0.4 to 1.4 V and back at 1.25 mV/us, and the overdrive steps, each scaled by its parameter.
vhold hold 0 dc {vhold_dc} ac 1
vramp ramp hold pwl(0 {0.4*kramp} 5u {0.4*kramp} 805u {1.4*kramp} 810u {1.4*kramp} 1610u {0.4*kramp})
vstep vctrl_src ramp pwl(0 {kstep*0.9} 5u {kstep*0.9} 5.001u {kstep*(high_up-0.02)} 10u {kstep*(high_up-0.02)} 10.001u {kstep*(high_up+0.02)}
+ 20u {kstep*(high_up+0.02)} 20.001u {kstep*(high_down-0.02)}
+ 30u {kstep*(high_down-0.02)} 30.001u {kstep*(low_down+0.02)}
+ 40u {kstep*(low_down+0.02)} 40.001u {kstep*(low_down-0.02)}
+ 50u {kstep*(low_down-0.02)} 50.001u {kstep*(low_up+0.02)})

* LOOP FILTER
* the filter's resistor and C2, with vsense reading the cell's own input current
rfilter vctrl_src vctrl 10k
cfilter vctrl 0 0.3p
vsense vctrl vctrl_pin 0

* DEVICE UNDER TEST
xwindow vctrl_pin vbg en vctrl_high vctrl_low vdd18 0 vctrl_window

* LOGIC INPUTS
* the first flop of each synchroniser, held in reset with its clock low, 100 um away
cwire_high vctrl_high 0 10f
cwire_low vctrl_low 0 10f
xsync_high 0 vctrl_high vlogic 0 0 vlogic vlogic sync_high sky130_fd_sc_hd__dfrtp_1
xsync_low 0 vctrl_low vlogic 0 0 vlogic vlogic sync_low sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1

* SUPPLY CURRENT AND INPUT
* enabled at 0.9 V, then disabled, with the divider's current inside vsupply's
alterparam kramp=0
reset
alter vhold dc=0.9
op
let window_current_ua = -(i(vsupply) + i(vbgsrc))*1e6
let vsupply_op = v(vdd18)
set vsupply_dc = "$&vsupply_op"
let window_vctrl_na = i(vsense)*1e9
print window_current_ua window_vctrl_na
alter ven dc=0
op
let window_off_ua = -(i(vsupply) + i(vbgsrc))*1e6
print window_off_ua
alter ven dc=$vsupply_dc

* INPUT CAPACITANCE
* at 1 MHz, near the loop's bandwidth, at both thresholds and mid-range
set cin_max = 0
foreach level 0.6 0.9 1.2
  alter vhold dc=$level
  ac lin 1 1e6 1e6
  let cin_ff = abs(imag(i(vsense)))/(2*pi*1e6)*1e15
  print cin_ff
  if cin_ff > $cin_max
    set cin_max = "$&cin_ff"
  end
end
let window_cin_ff = $cin_max
print window_cin_ff

* THRESHOLDS
* one ramp up and down at 1.25 mV/us. At 5 mV/us every trip point read up to 1.5 mV further along
* the ramp, and the lag scales with the rate.
alterparam kramp=1
reset
alter vhold dc=0
tran 20n 1610u 0 100n
meas tran vsup find v(vdd18) at=1u
let half = vsup/2
set halfv = "$&half"
let vhigh_level = 0.9*vsup
let vlow_level = 0.1*vsup
set vhigh_level = "$&vhigh_level"
set vlow_level = "$&vlow_level"
meas tran window_high_up_v find v(vctrl) when v(vctrl_high)=$halfv rise=1
meas tran window_high_down_v find v(vctrl) when v(vctrl_high)=$halfv fall=1
meas tran window_low_up_v find v(vctrl) when v(vctrl_low)=$halfv fall=1
meas tran window_low_down_v find v(vctrl) when v(vctrl_low)=$halfv rise=1
let window_high_hyst_mv = (window_high_up_v - window_high_down_v)*1e3
let window_low_hyst_mv = (window_low_up_v - window_low_down_v)*1e3
print window_high_up_v window_high_down_v window_low_down_v window_low_up_v
print window_high_hyst_mv window_low_hyst_mv

* SETTLING
* 20 mV past each trip point found above, from 20 mV short of it; the delay runs to 90% of the
* output's swing. The run starts at 0.9 V, because 20 mV under the upper trip lies inside its
* hysteresis, where the operating point may take either state.
set high_up = "$&window_high_up_v"
set high_down = "$&window_high_down_v"
set low_down = "$&window_low_down_v"
set low_up = "$&window_low_up_v"
alterparam kramp=0
alterparam kstep=1
alterparam high_up=$high_up
alterparam high_down=$high_down
alterparam low_down=$low_down
alterparam low_up=$low_up
reset
tran 2n 60u 0 5n
meas tran t_high_set when v(vctrl_high)=$vhigh_level rise=1
meas tran t_high_clear when v(vctrl_high)=$vlow_level fall=1
meas tran t_low_set when v(vctrl_low)=$vhigh_level rise=1
meas tran t_low_clear when v(vctrl_low)=$vlow_level fall=1
let settle_high_set_ns = (t_high_set - 10u)*1e9
let settle_high_clear_ns = (t_high_clear - 20u)*1e9
let settle_low_set_ns = (t_low_set - 40u)*1e9
let settle_low_clear_ns = (t_low_clear - 50u)*1e9
print settle_high_set_ns settle_high_clear_ns settle_low_set_ns settle_low_clear_ns
let window_settle_ns = settle_high_set_ns
foreach edge settle_high_clear_ns settle_low_set_ns settle_low_clear_ns
  if $edge > window_settle_ns
    let window_settle_ns = $edge
  end
end
print window_settle_ns
rusage time

.endc
.end
