# Output buffer: swing against current over corners

The first buffer used 280 Ohm loads at about 2.2 mA. Its tail current came from (vdd18 less a gate-source voltage) over a resistor, so current scales inversely with the resistor corner while swing stays nearly ratiometric. At ss the swing into the retimer fixture was 292 mV (single-ended amplitude) and at ff the supply current was 2.96 mA, so the 300 mV floor and the 3 mA ceiling could not both hold with any margin.

We raised the loads to 450 Ohm and cut the tail to about 1.6 mA. The bandwidth at the output (about 8 GHz at ss) still leaves square edges at 4.1 GHz, so the swing is kept and every corner gains margin on current.

At ff, 125 C and 1.71 V the 10 um input pair with 100 fF coupling did not switch fully on a 0.30 V tank (284 mV out). A 16 um pair with 150 fF coupling fixed it, at 15 fF of load on each tank node.

The reference diode was first W 1.5 um, which gave 348 to 433 mV of swing over ten mismatch samples at tt. At W 4 um and 50 uA the spread is 375 to 423 mV, with 1.60 to 1.88 mA.

Two kit facts cost time here:
- The kit's res_xhigh_po model ignores its temperature coefficient in ngspice (its body is an expression resistor), so it was not used for the current reference.
- Scratch decks must set ngbehavior=hsa as signoff does, because without it multi-finger devices carry more current (about 4% more tail current here).
