v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 130 80 130 {}
L 4 -80 -10 -80 130 {}
L 4 80 -10 80 130 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pbias dir=in}
L 4 -100 50 -80 50 {}
T {pbias} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=d1 dir=in}
L 4 -100 70 -80 70 {}
T {d1} -75 66 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=dr dir=in}
L 4 -100 90 -80 90 {}
T {dr} -75 86 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=hold dir=in}
L 4 -100 110 -80 110 {}
T {hold} -75 106 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=zc dir=out}
L 4 100 10 80 10 {}
T {zc} 75 6 0 1 0.2 0.2 {}
T {@symname} -70 140 0 0 0.2 0.2 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
