Lock window qualifier threshold and reset pulse

.include $ROOT/benches/crystal_buffer.spice

.param e=3n treset=250p tfirst=20n
.options method=trap reltol=1e-4

* SUPPLY
* the drivers have their own source, so the cell's supply carries the cell alone
vsupply vdd18 0 {vdd}
vdriver vdrv 0 {vdd}

* UP AND DN
* e > 0 is fb late (up first), e < 0 is fb early. Both fall together after the reset pulse, as the
* PFD's outputs do. The buffers invert, so each source idles high.
vupsrc upsrc 0 pulse({vdd} 0 {tfirst+max(-e,0)} 100p 100p {abs(e)+treset-max(-e,0)} 1)
vdnsrc dnsrc 0 pulse({vdd} 0 {tfirst+max(e,0)} 100p 100p {abs(e)+treset-max(e,0)} 1)
xupdrv upsrc up_drv vdrv 0 crystal_buffer
xdndrv dnsrc dn_drv vdrv 0 crystal_buffer
cup up_drv 0 3f  $ wire along the pump's switches
cdn dn_drv 0 3f
vupin up_drv up 0  $ carries the charge that the cell alone draws from up
vdnin dn_drv dn 0

* CLEAR
* one 16 ns cycle before the event and one after it, from a kit inverter as the logic's output
vclrsrc clrsrc 0 pulse({vdd} 0 2n 100p 100p 16n 28n)
xclrdrv clrsrc 0 0 vdrv vdrv clear sky130_fd_sc_hd__inv_2
cclear clear 0 10f  $ 100 um from the logic

* DEVICE UNDER TEST
xlock up dn clear wide vdd18 0 lock_window

* LOGIC INPUT
* the first flop of the synchroniser, held in reset with its clock low
cwide wide 0 10f  $ 100 um to the logic
xsync 0 wide vdrv 0 0 vdrv vdrv sync_q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1

* LOAD AND CLEAR
* up rises at 20 ns and dn 3 ns later, each with the other input steady
tran 10p 50n 0 10p
meas tran vsup find v(vdd18) at=1n
let half = vsup/2
meas tran qup integ i(vupin) from=19.5n to=21n
meas tran qdn integ i(vdnin) from=22.5n to=23.2n
let up_load_ff = qup/vsup*1e15
let dn_load_ff = qdn/vsup*1e15
print up_load_ff dn_load_ff
meas tran wset find v(wide) at=28n
meas tran wclear find v(wide) at=48n
let wide_missed = wset lt half
let clear_leaves_wide = wclear gt half
print wide_missed clear_leaves_wide

* THRESHOLD, FB LATE
* Bisection on e from 4 ns down to 16 ps. Each run is a new plot, so the bounds are kept in
* variables rather than vectors.
set halfv = "$&half"
set lo = 0
set hi = 4e-9
repeat 8
  let mid = ($lo + $hi)/2
  set emid = "$&mid"
  alterparam e=$emid
  reset
  tran 10p 30n 0 10p
  meas tran wmid find v(wide) at=28n
  if wmid > $halfv
    set hi = "$emid"
  else
    set lo = "$emid"
  end
end
let threshold_up_ps = $hi*1e12
print threshold_up_ps

* THRESHOLD, FB EARLY
set lo = 0
set hi = 4e-9
repeat 8
  let mid = ($lo + $hi)/2
  set emid = "$&mid"
  alterparam e=-$emid
  reset
  tran 10p 30n 0 10p
  meas tran wmid find v(wide) at=28n
  if wmid > $halfv
    set hi = "$emid"
  else
    set lo = "$emid"
  end
end
let threshold_dn_ps = $hi*1e12
print threshold_dn_ps

* LONE RESET PULSE
* up and dn together at the shortest and longest reset of the corners
alterparam e=0
alterparam treset=150p
reset
tran 10p 30n 0 10p
meas tran wshort max v(wide) from=19n to=30n
set wshort = "$&wshort"
alterparam treset=300p
reset
tran 10p 30n 0 10p
meas tran wlong max v(wide) from=19n to=30n
let reset_sets_wide = ($wshort gt $halfv) + (wlong gt $halfv)
print reset_sets_wide
rusage time

.endc
.end
