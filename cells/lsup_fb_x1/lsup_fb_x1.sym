v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDDH dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
T {A} -37 -8 0 0 0.15 0.15 {}
T {X} 27 -8 0 0 0.15 0.15 {}
T {VDD} -28 -37 0 0 0.12 0.12 {}
T {VDDH} 8 -37 0 0 0.12 0.12 {}
T {VSS} -8 28 0 0 0.12 0.12 {}
