* The cells of bench loop
* vco_core, extracted by the project
* vco_core
.subckt vco_core vco_p vco_n vss
.ends vco_core
* pfd
.subckt pfd ref fb up dn vdd18 vss
.ends pfd
