.subckt vco_bias ct iref_tail iref_string start dac_gate bias_high bias_low bias_bank
+ drive0 drive1 drive2 drive3 vdd18 vss

* CENTRE TAP DECOUPLING
xct_decouple ct vss sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43   $ 2 pF for the 2f tail current

* START SWITCH DRIVE
xstart_inv_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_inv_p start_b start vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TAIL REFERENCE
* The diode that sets the tail DAC's gate sits here with its filter, beside the bias string.
xtail_ref iref_tail iref_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 19.9 uA at 27 C
xtail_bleed iref_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=512.8   $ 500k, DC path before the diode conducts
cwire_gate iref_tail vss 5f   $ wire

* DAC GATE FILTER
* The mirror gain of about 140 would carry the reference's noise and supply ripple into the
* tail, and through the amplitude into the frequency. The corner is near 5 kHz with 30 pF on
* the gates. The MOS caps sit in inversion, because every gate here is at least 0.63 V above
* vss. Start shorts the resistor so the gates charge within the start wait.
xgate_filter iref_tail dac_gate vss sky130_fd_pr__res_high_po w=0.35 l=1018   $ 1M
xgate_decouple dac_gate vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8   $ 6 pF
xgate_decouple_mos vss dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 20 pF, holds the gates against the tail node through their 0.3 pF of overlap
xgate_start iref_tail start dac_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ well under 0.1 mV on 30 pF when it opens

* VARACTOR BIAS STRING
* The string has its own 40 uA reference and its own diode, so the tail reference sits at one
* gate drop and its source has headroom. The reference comes down through a second diode, so
* the taps sit one and two gate drops above vss and hardly move with temperature. Every
* varactor gate is AC coupled and biased from a tap, which keeps the bank and the analog pair
* off vreg. The bleed gives the string a DC path before the diodes conduct, because without
* it the first operating-point iteration lifts the string to hundreds of volts, where the kit
* varactor's cosh overflows.
* The resistors carry more than half of the string current, so that the charge that vreg's rise
* couples into the taps through the varactors' coupling caps drains within the start wait.
* The bank tap sits near 1.05 V at ff and 125 C, where vbank is 1.71 V. A higher tap leaves
* the varactors of a bank bit that is off inside their transition, and vbank then pushes the
* frequency.
xstring_base string_base string_base vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   $ twice the tail diode at twice its current
xstring_bleed string_base vss vss sky130_fd_pr__res_high_po w=0.35 l=256.4   $ 250k
xstring_diode iref_string iref_string string_base vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2   $ 16 uA, 0.84 V with body effect
xstring_top iref_string bank_raw vss sky130_fd_pr__res_high_po w=0.35 l=17.775   $ 17.8k
xstring_mid bank_raw analog_raw vss sky130_fd_pr__res_high_po w=0.35 l=15.67   $ 15.7k, bank bias 1.08 V
xstring_bottom analog_raw string_base vss sky130_fd_pr__res_high_po w=0.35 l=4.35   $ 4.7k, analog bias 0.74 V
cwire_string iref_string vss 5f   $ wire

* OPERATING POINT
* The first Newton steps of a bench's operating point can still lift the string far enough
* for the kit varactor's cosh to overflow (vco bench at ff), so the string starts near its
* settled values.
.nodeset v(bank_raw)=1.1 v(analog_raw)=0.74 v(string_base)=0.63

* TAP FILTERS
* Corners near 8 kHz for the analog taps. The bank varactors sit outside their transition, so
* their tap needs only a 160 kHz corner, and the bank's own coupling caps serve as its filter
* cap. Start shorts each resistor through a transmission gate.
xfilter_high iref_string bias_high vss sky130_fd_pr__res_high_po w=0.35 l=1527   $ 1.5M
xfilter_bank bank_raw bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=101.8   $ 100k
xfilter_low analog_raw bias_low vss sky130_fd_pr__res_high_po w=0.35 l=1527   $ 1.5M
xdecouple_high bias_high vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7   $ 4 pF
xdecouple_high_mos vss bias_high vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 6.7 pF, so the gates follow vreg ripple through their coupling caps by only 13 %
xdecouple_low bias_low vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xdecouple_low_mos vss bias_low vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xhigh_start_n iref_string start bias_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small, little rail coupling once open
xhigh_start_p iref_string start_b bias_high vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbank_start_n bank_raw start bias_bank vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbank_start_p bank_raw start_b bias_bank vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The low tap sits near 0.75 V, where neither regular device of its switch turns on at ss,
* 1.71 V and -40 C, so that switch is low-threshold.
xlow_start_n analog_raw start bias_low vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_start_p analog_raw start_b bias_low vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DRIVE DECOUPLING
* Each bank pair's well node carries the pair's 2f common-mode current. Caps of about the
* coupling-cap size hold it still, so neither the driver's output resistance nor vbank
* moves the frequency through it.
xdrive0_decouple drive0 vss sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26   $ 262 fF
xdrive1_decouple drive1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 524 fF
xdrive2_decouple drive2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2
xdrive3_decouple drive3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
.ends vco_bias
