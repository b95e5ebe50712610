v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist inductor_q10 l=@l"
template="name=L1
l=1n
spiceprefix=X"
spice_primitive=true
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=N dir=inout}
T {@name} 10 -28.75 0 0 0.2 0.2 {}
T {L=@l Q=10} 10 10 0 0 0.2 0.2 {layer=13}
T {P} -10 -27.5 0 0 0.15 0.15 {layer=7}
T {N} -10 18.75 0 0 0.15 0.15 {layer=7}
