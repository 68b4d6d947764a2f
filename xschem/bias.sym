v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
L 4 -80 40 -60 40 {}
T {ibias} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcm dir=in}
L 4 -80 60 -60 60 {}
T {vcm} -55 55 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=ib1 dir=out}
L 4 80 80 60 80 {}
T {ib1} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=ib2 dir=out}
L 4 80 100 60 100 {}
T {ib2} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vcmi dir=out}
L 4 80 120 60 120 {}
T {vcmi} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=vcmo dir=out}
L 4 80 140 60 140 {}
T {vcmo} 55 135 0 1 0.15 0.15 {}
T {@symname} -30 165 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
