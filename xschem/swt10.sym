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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
L 4 -80 0 -60 0 {}
T {a} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=inout}
L 4 -80 20 -60 20 {}
T {b} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=g dir=in}
L 4 -80 40 -60 40 {}
T {g} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=gb dir=in}
L 4 -80 60 -60 60 {}
T {gb} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 4 -80 80 -60 80 {}
T {vdd} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
L 4 -80 100 -60 100 {}
T {vss} -55 95 0 0 0.15 0.15 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
