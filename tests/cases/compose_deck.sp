* sample deck for compose
.include ../../benches/board.spice
.param code=0
.control
tran 1p 1n
.endc
.end
