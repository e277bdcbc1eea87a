v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=pbias dir=out}
T {@symname} -25 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
T {en} -55 -15 0 0 0.15 0.15 {}
T {pbias} 20 -15 0 0 0.15 0.15 {}
