Start-up of the references, regulator, bank rail and oscillator bias from en

.param tstart=3.07u

* SUPPLY
* The rail comes up with en, which leaves the bank rail's filter uncharged at en.
vsup vdd18 0 dc {vdd} pwl(0 0 50n {vdd})

* CONTROLS
* en and start rise 100 ns after time zero through 1 k, so they have real edges. start is held
* for the 192 cycles of 62.5 MHz that the sequencer waits. The dc values give the settled state.
ven en_src 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
vstart start_src 0 dc 0 pwl(0 0 100n 0 101n {vdd} {100n+tstart} {vdd} {101n+tstart} 0)
rstart start_src start 1k
vbypass bypass_src 0 dc 0
rbypass bypass_src bypass 1k

* PRESET OF THE CONTROL VOLTAGE
* The pump's preset holds vctrl at 0.9 V while start is high, and 1 k stands for its buffer.
vpreset preset_src 0 dc 0.9 pwl(0 0 100n 0 101n 0.9)
rpreset preset_src vctrl 1k
xfilter vctrl 0 loop_filter

* CODES
* A middle band and the top trim code, where the sequencer begins.
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vband3 band3 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}

* REFERENCES AND REGULATOR
xbandgap vbg en vdd18 0 bandgap
xbias iref_tail iref_string en vdd18 0 beta_bias
xldo vreg vbg en start bypass vdd18 0 ldo

* OSCILLATOR BIAS
* The two sides of the tank are joined, which is the core's balanced state without its
* differential mode, so the tank cannot oscillate. The cross pair then carries the tail
* current from vreg as in operation, and every bias network of the core is the real one.
xcoil tank tank vreg coil
xcore tank tank vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 dac_gate bias_high bias_low bias_bank 0 vco_core
xvco_bias vreg iref_tail iref_string start dac_gate bias_high bias_low bias_bank drive0 drive1 drive2 drive3 vdd18 0 vco_bias
xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18 0 bank_driver

* OPERATING POINT
* The first iterations lift the varactor bias nets far enough for the kit varactor's cosh to
* overflow, so the op starts them near their settled values.
.nodeset v(bias_high)=1.5 v(bias_bank)=1.15 v(bias_low)=0.75 v(dac_gate)=0.65 v(iref_string)=1.5

* WIRE LOADS
cw_vbg vbg 0 15f         $ wire, bandgap to regulator and pump
cw_iref iref_tail 0 10f  $ wire
cw_string iref_string 0 10f  $ wire
cw_tank tank 0 12f       $ wire, both tank nodes

.control
set num_threads=1
option method=trap

* SETTLED STATE
op
let vreg_final_v = v(vreg)
let vbank_final_v = v(vbank)
let high_final_v = v(bias_high)
let bank_final_v = v(bias_bank)
let low_final_v = v(bias_low)
let gate_final_v = v(dac_gate)
let supply_ma = -1000*i(vsup)
set final_vreg = "$&vreg_final_v"
set final_vbank = "$&vbank_final_v"
set final_high = "$&high_final_v"
set final_bank = "$&bank_final_v"
set final_low = "$&low_final_v"
set final_gate = "$&gate_final_v"

* START-UP
* Every node is judged against a band of 1% of its settled value. A quarter of a band step
* (11 MHz) is a wider band on each node: about 0.8 V of vreg, 10 V of vbank, 0.2 V of an
* analog tap and 7 mV of the DAC gate, against 6 mV for 1%.
tran 2n 6u
let band_vreg = abs(v(vreg) - $final_vreg) - 0.01*$final_vreg
let band_vbank = abs(v(vbank) - $final_vbank) - 0.01*$final_vbank
let band_high = abs(v(bias_high) - $final_high) - 0.01*$final_high
let band_bank = abs(v(bias_bank) - $final_bank) - 0.01*$final_bank
let band_low = abs(v(bias_low) - $final_low) - 0.01*$final_low
let band_gate = abs(v(dac_gate) - $final_gate) - 0.01*$final_gate
meas tran t_vreg when band_vreg=0 cross=last
meas tran t_vbank when band_vbank=0 cross=last
meas tran t_high when band_high=0 cross=last
meas tran t_bank when band_bank=0 cross=last
meas tran t_low when band_low=0 cross=last
meas tran t_gate when band_gate=0 cross=last
* A node still outside its band at the end of the run has not settled, and its last crossing
* is only the time it left the band. Its measure is then taken again over an empty window, so
* that it fails and voids every figure that rests on it.
foreach node vreg vbank high bank low gate
  meas tran end_$node find band_$node at=6u
  if end_$node gt 0
    meas tran t_$node when band_$node=0 cross=last from=6u to=6u
  end
end
let vreg_settle_us = (t_vreg - 100n)*1e6
let vbank_settle_us = (t_vbank - 100n)*1e6
let high_settle_us = (t_high - 100n)*1e6
let bank_bias_settle_us = (t_bank - 100n)*1e6
let low_settle_us = (t_low - 100n)*1e6
let gate_settle_us = (t_gate - 100n)*1e6
let bias_settle_us = high_settle_us
if bank_bias_settle_us gt bias_settle_us
  let bias_settle_us = bank_bias_settle_us
end
if low_settle_us gt bias_settle_us
  let bias_settle_us = low_settle_us
end
if gate_settle_us gt bias_settle_us
  let bias_settle_us = gate_settle_us
end
let settle_us = bias_settle_us
if vreg_settle_us gt settle_us
  let settle_us = vreg_settle_us
end
if vbank_settle_us gt settle_us
  let settle_us = vbank_settle_us
end
meas tran vbank_end_start find v(vbank) at=3.17u
let vreg_final_v = op1.vreg_final_v
let vbank_final_v = op1.vbank_final_v
let gate_final_v = op1.gate_final_v
let high_final_v = op1.high_final_v
let bank_final_v = op1.bank_final_v
let low_final_v = op1.low_final_v
let supply_ma = op1.supply_ma

* WAVEFORMS
* startup_waves.txt has a header line of names, then time and eight voltages in this order:
* vreg, vbank, bias_high, bias_bank, bias_low, dac_gate, vbg, vctrl.
set wr_singlescale
set wr_vecnames
wrdata startup_waves.txt v(vreg) v(vbank) v(bias_high) v(bias_bank) v(bias_low) v(dac_gate) v(vbg) v(vctrl)

print vreg_settle_us vbank_settle_us bias_settle_us settle_us
print high_settle_us bank_bias_settle_us low_settle_us gate_settle_us
print vreg_final_v vbank_final_v high_final_v bank_final_v low_final_v gate_final_v
print vbank_end_start supply_ma
rusage
.endc
.end
