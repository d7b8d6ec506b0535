# Pump bench accuracy

Two effects spoiled the null offset before the bench settled.

- With reltol 1e-3 and 40 ps steps, the charge per cycle was wrong by up to 1 fC at ff, which showed as a flat step in charge against offset and a null 10 ps off. Reltol 1e-4 with the same steps agrees within 0.15 fC with 5 ps steps, at about 0.9 s of CPU for each transient.
- A secant search fed points 1 ps apart, where the time-step noise of about 0.1 fC set the slope, and one sample read 24 ps for a true 16 ps. The bench now takes the charge at dt = 0, estimates the zero with Icp, and draws a line through two points 30 ps apart around it.

With ngbehavior=hsa, as signoff runs ngspice, a .nodeset on the PFD did not keep the operating point out of the state with up high, so the bench uses .ic on the two y nodes.
