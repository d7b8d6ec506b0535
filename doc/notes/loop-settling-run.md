# Loop: settling run of the two-run method

The settling run keeps the phase detector, the pump with its bandgap and the filter on
transistors, with the crystal buffer on the reference. The oscillator and dividers are one
behavioural block (`oscillator_divider_beh` in `benches/behavioural.spice`) whose frequency is the
cubic fitted to the corner's own oscillator runs over 0.5 to 1.3 V, divided by 32, and whose fb
edge follows the count by the divider delay measured in the transistor run. Three faults showed up
while it was brought up at tt, 125 MHz, on schematics.

## fb edges placed by the time step

The first version integrated the phase in a capacitor and made fb with a B source (a tanh of the
count). It needed steps of 20 ps to place the fb edges, and cost 142 s for 250 cycles. With 100 ps
steps the initial error read 812 ps instead of 707 ps and the loop slipped a cycle. ngspice
evaluates a B source only at its own time points and sets no breakpoint at the edge; a standalone
run of the block moved the fb edges by up to 19 ps at 100 ps steps and 150 ps at 400 ps.

The block now uses the XSPICE controlled oscillator (d_osc) at f(vctrl)/32, gated by rst_b and
delayed by a d_buffer, into a dac_bridge with a 60 ps edge. Its edges are events at their exact
times. In the same standalone run (1 us, vctrl ramped by 0.1 V) the edges at 100 ps steps agree
with those at 5 ps within 0.001 ps, and at 1 ns within 0.74 ps. The settling run takes steps of at
most 200 ps and costs about 48 s.

## Detector started a cycle behind

With fb running from time zero, vctrl ran down to 0.05 V after release. At the operating point
both up and dn were high and the reset was not active, so the first reference edge only cleared
them and the first fb edge set dn for a whole period. The behavioural divider is now held by rst_b
for 2.25 of its periods, so two reference edges arrive first and leave up high, as the divider
reset does in the transistor runs. The first fb edge then clears up and the pump is released 1 ns
later.

The transistor runs have the same hazard in another form. They start with the pump live and the
reference still until just before the first fb edge, so the detector must come up idle. At ff,
128 MHz the retimer's operating point left fb high, and dn rose 0.1 ns into the open run, which
stopped on its own check. Setting the y nodes high by .ic, as the pump bench does, was not enough,
because the armed x node then fired on the high input at once. The transistor decks now set x low
and y high by .ic, which disarms both sides, so each side fires only after its input has been low.
The check that up and dn are low before the first fb edge stays in.

After the oscillator's varactor change the operating point of the full deck at ff, 128 MHz stopped
converging with vctrl set by .ic: gmin and source stepping failed with the varactor model out of
range, and the transient operating point left the oscillator dead and fb stuck. Holding vctrl
through 1 Mohm instead made it converge at ff, but then the retimer came out of its operating point
with a spurious fb edge at 1.4 ns at ff and 1.8 ns at tt, inside the divider reset, which the open
run refuses because it would leave dn on until the first reference edge. The decks keep the .ic,
so ff stays open. A reset of the retimer's flops by rst_b would give fb a defined start in both
cases.

## Divider delay read across a wrap

The divider delay was read stage by stage: the CML /2 output's rising edge before fb, then the
oscillator edge before that. At ss, 122 MHz it read 227 ps against 665 ps at tt. The retimer
launches fb from a q rising edge 491 ps earlier at tt, 550 ps at ss and 162 ps at tt in bypass,
where the retimer runs from the 1.8 V rail. That spans more than the 500 ps period of q, so no
fixed rule on q alone picks the right edge. The chain now passes through the retimer's last flop
(q3), whose output rises once a reference cycle: oscillator to q, q to q3, q3 to fb.

## Offset lost in the crystal buffer

The transistor run started in lock placed the reference source 150 ps ahead of the first fb edge
of the open run, and the offset at the detector read 0.5 ps. The source's 100 ps edge and the kit
inverter of the crystal buffer delay ref by 150 ps at tt. The open run now ends with one reference
edge after its first fb edge, which times the buffer, and both runs place the reference by that
delay. The offset at the start of the run now reads 150.0 ps.

## Varactor load on vctrl

The loop filter lost its own C2, because the analog varactors' wells (about 0.5 pF) now serve as
C2. The behavioural oscillator has no wells, so the settling run at tt, 125 MHz lost most of its C2:
the error undershot to -294 ps and the lock error rose from 36 ps to 49 ps. The behavioural block
now holds a capacitor on vctrl equal to the oscillator's load at the lock voltage, read from the AC
run of model/characterise.py (pump and oscillator together) less the pump's own, which the bench
measures in a second AC run. The loop model takes the same capacitance in its C2.

