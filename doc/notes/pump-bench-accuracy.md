# Pump bench accuracy

Three effects spoiled the bench's figures before it settled.

- With reltol 1e-3 and 40 ps steps, the charge per cycle was wrong by up to 1 fC at ff, which showed as a flat step in charge against offset and a null 10 ps off. Reltol 1e-4 with the same steps agrees within 0.15 fC with 5 ps steps, at about 0.9 s of CPU for each transient.
- A secant search fed points 1 ps apart, where the time-step noise of about 0.1 fC set the slope, and one sample read 24 ps for a true 16 ps. The bench now takes the charge at dt = 0, estimates the zero with Icp, and draws a line through two points 30 ps apart around it.
- The supply shift at vctrl 1.3 V is a difference of two charges of well under 0.1 fC. With steps of at most tper/2000 the step noise moved it by up to 35 fs/mV at ff (scratch reruns of ff samples 1 and 7 read 23.9 and -52.7 fs/mV, against -3.9 and -16.2 with tper/16000). These two transients now run at tper/8000, which agrees with tper/16000 within 0.5 fs/mV.

With ngbehavior=hsa, as signoff runs ngspice, a .nodeset on the PFD did not keep the operating point out of the state with up high, so the bench uses .ic on the two y nodes.
