* pulse width at one trim code
.include board.spice
.include one_pulse.spice
.include ../spice/prbs9_idle.spice
.include ../spice/biedgepulser.spice

.control
set num_threads=1
save xdut.gate vssrf
tran 1p 11.8n 0 20p
wrdata gate v(xdut.gate) v(vssrf)
.endc

.end
