* Inductor with Q of 10

* Fix the series loss at its 6.5 GHz value, so Q grows linearly with frequency.
.subckt inductor_q10 P N l=1n
L1 P mid {l}
R1 mid N {2*3.14159265*6.5e9*l/10}
.ends inductor_q10
