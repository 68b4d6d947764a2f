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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clk dir=in}
L 4 -80 80 -60 80 {}
T {clk} -55 74 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=q dir=out}
L 4 60 100 80 100 {}
T {q} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=qb dir=out}
L 4 60 120 80 120 {}
T {qb} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=ready dir=out}
L 4 60 140 80 140 {}
T {ready} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=dout dir=out}
L 4 60 160 80 160 {}
T {dout} 55 154 0 1 0.2 0.2 {}
T {@symname} -20 185 0 0 0.2 0.2 {}
T {@name} -20 -35 0 0 0.2 0.2 {}
