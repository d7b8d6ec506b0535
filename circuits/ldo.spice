.subckt ldo vreg vbg en start bypass vdd18 vss vnom=1.35

* CONTROL LOGIC
xinv_byp_p bypass_b bypass vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_byp_n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_pa act_b en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pb act_b bypass_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_na act_b en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_nb nand_mid bypass_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_act_p act act_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_act_n act act_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_st_p start_b start vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_st_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE FILTER
* Two RC sections of 8.5 M and 1 pF each put the corner near 6 kHz and give 30 dB against
* bandgap noise at 100 kHz. Start shorts all four segments, with the joints filt_a and filt_c.
* Each joint holds the poly capacitance of a whole segment. Left open, the joints still lagged
* vref by 27 mV at ss when start fell, so they held vbg low and pulled vref down afterwards.
* The PMOS halves sit in a well on filt_mid, because a well on vdd18 put supply ripple straight
* onto the filter nodes through the junctions.
xr_filt_a vbg filt_a vss sky130_fd_pr__res_high_po w=0.35 l=4580  $ 4.25 M a segment
xr_filt_b filt_a filt_mid vss sky130_fd_pr__res_high_po w=0.35 l=4580
xr_filt_c filt_mid filt_c vss sky130_fd_pr__res_high_po w=0.35 l=4580
xr_filt_d filt_c vref vss sky130_fd_pr__res_high_po w=0.35 l=4580
xc_filt_mid filt_mid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
xc_filt vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsw1_n vbg start filt_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, well under 1 mV of charge on 1 pF when it opens
xsw1_p vbg start_b filt_mid filt_mid sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_n filt_mid start vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_p filt_mid start_b vref filt_mid sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_n filt_a start filt_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw3_p filt_a start_b filt_mid filt_mid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw4_n filt_c start filt_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to filt_mid, so no more well junction sits on vref
xsw4_p filt_c start_b filt_mid filt_mid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_vref vref vss 5f  $ wire

* BIAS
xmb_ref nb1 filt_mid nb_s vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.4 uA over 325 k, gate ahead of the last section
xmb_en nb_s act nb_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_bias nb_r vss vss sky130_fd_pr__res_high_po w=1 l=1000
xmb_diode nb1 nb1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ long for a quiet mirror, wide so xmb_cas has room at 125 C

* CASCODE BIAS
* ncas sits one weak lvt diode above cs, so it follows the pair's source over corner and
* temperature. Referred to ground, it stayed flat while cs rose and v1 fell at -40 C, and at
* ss and 1.71 V the cascodes went into triode. Its gate load charges in well under 0.1 us, so
* it needs no start switch.
* The mirror runs at a low overdrive because xmb_cas has only about 0.3 V across it at
* 125 C. At 2/8 um it was in triode at tt and at 125 C, and its drain conductance put 25 %
* of the supply ripple on ncas, which reached vref and v1 through the cascoded pair.
xmb_cas ncas nb1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ copy of the reference branch
xmb_cd ncas ncas cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ dense, leaves the pair 0.17 V at ss and -40 C

* FAST AMPLIFIER
* The tail is a resistor to ground rather than a mirror from nb1, because a mirrored tail
* carries supply ripple that the pair turns into an input error. The pair drains and the
* integrator sink are cascoded, so v1 follows vdd18 to within 0.5 %. Without the cascodes
* their drain conductance held v1 2 % low, and xmd_in turned that into sink current.
xmf_en cs act tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_tail tail vss vss sky130_fd_pr__res_high_po w=1 l=90  $ 29 k, 15 uA tail
xmf_a da tap cs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmf_b db vref cs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmf_ca d1 ncas da vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, leaves the pair 0.25 V at ss
xmf_cb v1 ncas db vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf_la d1 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmf_lb v1 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xr_v1 vdd18 v1 vss sky130_fd_pr__res_high_po w=0.35 l=36  $ 34 k, gain 6 and a v1 pole near 100 MHz
xoff_v1 v1 act vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_v1 v1 vss 3f  $ wire

* INTEGRATOR
* Holds the DC error to a few mV by pulling current out of v1. Its zero sits well below
* the loop crossover at zero load.
* The input pair is NMOS on the fast pair's source and takes about 0.1 uA by its width. A PMOS
* pair from vref had no headroom at ss and -40 C, and its offset moved with vdd18 there.
xmi_a di vref cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1/80 of the fast pair
xmi_b trim tap cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_la di di vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, so the offset holds as vdd18 falls
xmi_lb trim di vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Start joins a wider pair, so trim can slew to its loaded value within the start wait. The
* vref side is switched at its drain, because a floating source left the device on and its
* channel carried the ripple of di onto vref. The tap side is switched at its source, since
* one source shared by both sides passed current from di into trim.
xmi_ba boost_a vref cs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ two thirds of the tail while tap is low
xmi_bb trim tap boost_b vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi_bswa di start_b boost_a vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, passes di at ss and -40 C
xmi_bswb boost_b start cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_int trim vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF
xmi_sink dsk trim sink_s vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi_cas v1 ncas dsk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_sink sink_s vss vss sky130_fd_pr__res_high_po w=1 l=25  $ 8 k, up to 30 uA at ff and 1.5 V in
xoff_trim trim act_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE DRIVER
xmd_in d2 v1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ short, strong enough at ff and -40 C
xmd_cas n3 nb1 d2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ long, so little ripple current reaches n3
xmd_n3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd_sink gate n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8:1
* The replica of the pass has its drain held by a cascode, so it sees the pass's own drain
* ripple and the gate moves with vdd18 just enough to cancel the pass's Early effect. The
* cascode gate is a diode drop below vreg, and the diode carries one unit of the sink
* current, so rep follows vreg over load and corner.
* The replica must share the pass's bias and its model bin. With rep 80 mV above vreg it
* sat at the edge of saturation, and at 125 C its gds/gm doubled and the cancellation
* overshot. A single 12 um finger also fell in another width bin than the 5 um fingers
* of the pass, which moved the balance between ss and ff.
xmd_rep rep gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=1.45 pd=21 ps=21  $ 1:100 of the pass, in its 5 um fingers
xmd_rcas gate rb rep vdd18 sky130_fd_pr__pfet_01v8_lvt w=42 l=1 ad=12.2 as=12.2 pd=84.6 ps=84.6  $ long, so rep does not follow the gate
xmd_rb rb rb vreg vdd18 sky130_fd_pr__pfet_01v8_lvt w=6.5 l=1 ad=1.89 as=1.89 pd=13.6 ps=13.6  $ near the cascode's density, rep 14 to 23 mV above vreg
xmd_rbs rb n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit of xmd_sink
cw_rb rb vss 2f  $ wire
xmd_bleed gate nb1 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ lets the pass turn off below 15 uA at ss and 125 C
xoff_gate gate act vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_gate gate vss 20f  $ wire

* PASS AND BYPASS
xm_pass vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 m=10 ad=14.5 as=14.5 pd=210 ps=210  $ 1000 um, saturated at 0.29 V across it at ss
xm_bypass vreg bypass_b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 m=4 ad=14.5 as=14.5 pd=210 ps=210  $ 8 ohm, 42 mV at 5 mA

* FEEDBACK
* vnom sets the tap against a 1.2 V reference, so a testbench can move vreg to its limit.
xr_top vreg tap vss sky130_fd_pr__res_high_po w=1 l={300*(vnom/1.2-1)}
xr_bot tap vss vss sky130_fd_pr__res_high_po w=1 l=300  $ 98 k, 12 uA minimum load
cw_tap tap vss 3f  $ wire

* DECAP
* MIM is placed over the MOS decap, about 0.22 mm2 for 2.0 nF.
xc_dec_mos vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2070 ad=2.9 as=2.9 pd=20.6 ps=20.6
xc_dec_mim vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=216

.ends ldo
