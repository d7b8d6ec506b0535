# Charge pump: no room for a sink cascode

At vctrl 1.3 V the nmos steering switches sit in saturation, so pd is vdd18 less their gate-source voltage (0.77 to 0.79 V at ss). A cascode between the sink array and pd, meant to hide the 64 fF of sink drain, did not fit under that.

- With its gate on vpre the cascode held the sink drain at 0.3 V, against 0.64 V on the sink's diode master, and the down current fell by 9 % (61 to 67 uA against 67 to 75 uA over ten samples at ss).
- With a replica stack that holds the sink drain at vbn, the cascode had 0.158 V across it against a saturation voltage of 0.174 V, and the supply shift of ss sample 4 grew from -64 to -155 fs/mV.

Both runs were scratch variants of the pump bench (schematic, vctrl 1.3 V, steps tper/2000). We kept the sink without a cascode. A cascode there needs either the master cascoded at the same bias (and with it every copy of vbn) or more supply than 1.71 V.
