Feedback divider chain on the regulator's lowest output after START: division at the calibration and lock frequencies

.param tstart = 3.07u
.param iload = 4.9m
.param vhold = 0
.param amp = 0
.param fvco = 4.115e9

* SUPPLY AND CONTROLS
* en and start rise 100 ns after time zero through 1 k. start is held for the 192 cycles of
* 62.5 MHz that the sequencer waits, so START ends at 3.17 us.
vsup vdd18 0 dc {vdd}
vclean vclean 0 dc {vdd}
ven en_src 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
vstart start_src 0 dc 0 pwl(0 0 100n 0 101n {vdd} {100n+tstart} {vdd} {101n+tstart} 0)
rstart start_src start 1k
vbypass bypass 0 0

* REGULATOR
* The oscillator core, the CML divider and the retimer draw their currents from vreg, so the load
* is a kit NMOS mirror fed from its own rail, as in the regulator's own bench.
xbg vbg en vdd18 0 bandgap
xldo vreg vbg en start bypass vdd18 0 ldo
cw_vbg vbg 0 50f
vload_rail load_rail 0 1.8
iload_ref load_rail load_gate {iload/10}
xload_ref load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xload vreg load_gate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=129 ps=129

* HELD SUPPLY OF THE CHAIN
* The chain runs on its own source, held at a level read from the regulator's run. vdiv measures
* the CML divider's share.
vhold vreg_chain 0 dc {vhold}
vdiv vreg_chain vreg_div 0

* OSCILLATOR
* Each side of the tank is a sine about the held supply behind 200 ohm, half the tank's parallel
* resistance.
vop vco_p_src vreg_chain sin(0 {amp} {fvco})
von vco_n_src vreg_chain sin(0 {-amp} {fvco})
rop vco_p_src vco_p 200
ron vco_n_src vco_n 200

* DIVIDER CHAIN
xdiv2 vco_p vco_n i_p i_n q_p q_n vreg_div 0 cml_div2
xtocmos i_p i_n clk2g vdd18 0 cml_to_cmos
xtspc1 clk2g c1g vdd18 0 tspc_div2
xtspc2 c1g c500 vdd18 0 tspc_div2
xdiv4 c500 div4 rst_b vdd18 0 cmos_div4
xretime div4 c500 c1g q_p q_n fb vreg_chain vdd18 0 fb_retime

* TOP-LEVEL WIRES
cw_vco_p vco_p 0 6f
cw_vco_n vco_n 0 6f
cw_q_p q_p 0 3f
cw_q_n q_n 0 3f
cw_clk2g clk2g 0 3f
cw_fb fb 0 10f
cw_ref ref 0 10f

* RESET
vrst rst_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xrst rst_drive 0 0 vdd18 vdd18 rst_b sky130_fd_sc_hd__inv_2

* PHASE DETECTOR
* The reference input is held low, so the phase detector is only the load of fb.
vref ref 0 0
xpfd ref fb up up_b dn dn_b vdd18 0 pfd

.control
set num_threads=1
option method=trap

* REGULATOR AFTER START
* The chain's held supply is at 0 V and the oscillator is off, so only the references and the
* regulator move. The lowest vreg from the end of START to the end of the run is the level the chain must
* divide at. A minimum in the last microsecond means vreg was still falling, and voids the run.
op
let th18 = v(vdd18)/2
set th18 = "$&th18"
tran 5n 8u
meas tran vreg_start_end find v(vreg) at=3.17u
meas tran vreg_start_min min v(vreg) from=3.17u to=8u
meas tran vreg_late_min min v(vreg) from=7u to=8u
if vreg_late_min le vreg_start_min
  echo "vreg still falling at the end of the regulator run"
  meas tran vreg_start_min min v(vreg) from=8u to=8u
end
let vreg_start_min_v = vreg_start_min
let vreg_margin_v = 0.96*vreg_start_min
print vreg_start_end vreg_start_min_v vreg_margin_v
set level_low = "$&vreg_start_min_v"
set level_margin = "$&vreg_margin_v"

* DIVISION
* Run low holds the chain at the regulator's lowest output with band 8's 0.9 V frequency at this
* crossing (4.118 GHz, vco bench at slow_cold, extracted core). Run margin holds it 4% lower, the
* regulator's tolerance, at 4.2 GHz, above band 8 over the whole control range and above every
* frequency of the lock range. Both use the trimmed amplitude of 0.40 V. Each fb edge from 20 to
* 130 ns must follow the one before by 32 oscillator cycles, within half a cycle, and at least 13
* edges must be seen.
set run_names = ( low margin )
set run_levels = ( $level_low $level_margin )
set run_freqs = ( 4.118e9 4.2e9 )
set count_ok = 1
foreach index 1 2
  set run = $run_names[$index]
  set level = $run_levels[$index]
  set freq = $run_freqs[$index]
  alterparam vhold=$level
  alterparam fvco=$freq
  alterparam amp=0.40
  reset
  let tstep = 0.02/$freq
  set tstep = "$&tstep"
  tran $tstep 130n
  let tvco = 1/$freq
  let edges = 0
  let slips = 0
  let tprev = -1
  meas tran tprev when v(xpfd.fb_in)=$th18 rise=1 td=20n
  if tprev > 0
    let edges = 1
    let k = 1
    repeat 20
      let k = k + 1
      let tnext = -1
      meas tran tnext when v(xpfd.fb_in)=$th18 rise=$&k td=20n
      if tnext > 0
        let period = (tnext - tprev)/tvco
        if abs(period - 32) > 0.5
          let slips = slips + 1
        end
        let tprev = tnext
        let edges = edges + 1
      end
    end
  end
  let count_ok_$run = 1
  if edges < 13 or slips > 0
    let count_ok_$run = 0
    set count_ok = 0
  end
  let edges_$run = edges
  print edges_$run count_ok_$run
end
let count_ok = $count_ok
print count_ok
rusage totcputime
.endc

.end
