# Charge pump operating point at low vctrl

At ff with vctrl at 0.5 V the operating point failed gmin and source stepping, and ngspice then reported a leak of 20 to 70 nA with no error. The tail node of the idle native pair (pair b, used only in preset) was held by nothing but leakage.

Each idle tail is now pulled to vdd18 by a small pmos, which keeps that pair off and the node defined. The operating point converges at every corner and the leak reads in pA. The bench solves the leak with abstol 1e-14, because the default tolerances leave tens of nA of error next to the 100 uA branches.
