rc step for the raw file reader
vdd vdd 0 dc 1.8
rload vdd 0 1.8k
vin in 0 pulse(0 1 1n 10p 10p 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 5p 8n
set filetype=binary
write rc_step_binary.raw v(in) v(out) i(vdd)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(vdd)
.endc
.end
