.subckt coil p n ct q27=11 qfix=0

* GEOMETRY
.param lhalf=1n        $ 2 nH differential
.param cox=30f         $ oxide under each end
.param rsub=400        $ substrate under each end
.param w0=25.133e9     $ 4 GHz

* SERIES LOSS
* The series resistance gives the target Q at 4 GHz after the substrate loss and the end
* capacitance are counted. Its temperature coefficients give Q of 12, 11 and 10 at -40, 27
* and 125 C for q27 = 11, and qfix > 0 forces that Q at every temperature.
.param ldiff='2*lhalf'
.param gsub='1/(2*rsub*(1+1/((w0*cox*rsub)*(w0*cox*rsub))))'
.param qset='qfix > 0 ? qfix : q27'
.param rtotal='w0*ldiff*((1-w0*w0*ldiff*cox/2)/qset-w0*ldiff*gsub)'
.param tcr1='qfix > 0 ? 0 : 1.225e-3'
.param tcr2='qfix > 0 ? 0 : -1.438e-6'

* WINDING
rseries_p p mid_p r={rtotal/2} tc1={tcr1} tc2={tcr2}
lhalf_p mid_p ct {lhalf}
lhalf_n ct mid_n {lhalf}
rseries_n mid_n n r={rtotal/2} tc1={tcr1} tc2={tcr2}

* SUBSTRATE
cox_p p sub_p {cox}
rsub_p sub_p 0 {rsub}
cox_n n sub_n {cox}
rsub_n sub_n 0 {rsub}
.ends coil
