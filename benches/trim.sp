* trim sweep of the pulse width
.include board.spice
.include one_pulse.spice
.include ../spice/prbs9_idle.spice
.include ../spice/biedgepulser.spice

.control
set num_threads=1
save xdut.gate vssrf
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 1p 11.8n 0 20p
  set gatefile = gate_$&code
  wrdata $gatefile v(xdut.gate) v(vssrf)
  let code = code + 1
end
.endc

.end
