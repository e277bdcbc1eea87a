v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=pbias dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim[4:0] dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=park dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=d1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=dr dir=out}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {pbias} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {trim[4:0]} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {park} -75 74 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {d1} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {dr} 75 14 0 1 0.15 0.15 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 105 0 0 0.2 0.2 {}
