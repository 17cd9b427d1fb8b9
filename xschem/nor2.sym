v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -50 20 -50 {}
L 4 20 -50 20 50 {}
L 4 20 50 -20 50 {}
L 4 -20 50 -20 -50 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=A dir=in}
B 5 -32.5 -22.5 -27.5 -17.5 {name=B dir=in}
B 5 27.5 -42.5 32.5 -37.5 {name=Y dir=out}
B 5 27.5 -2.5 32.5 2.5 {name=VDD dir=inout}
B 5 -32.5 37.5 -27.5 42.5 {name=VSS dir=inout}
L 4 -30 -40 -20 -40 {}
L 4 -30 -20 -20 -20 {}
L 4 -30 40 -20 40 {}
L 4 20 -40 30 -40 {}
L 4 20 0 30 0 {}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} -15 -60 0 0 0.2 0.2 {}
