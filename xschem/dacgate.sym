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
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ph2d dir=in}
L 4 -80 40 -60 40 {}
T {ph2d} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ready dir=in}
L 4 -80 60 -60 60 {}
T {ready} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=q dir=in}
L 4 -80 80 -60 80 {}
T {q} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=qb dir=in}
L 4 -80 100 -60 100 {}
T {qb} -55 94 0 0 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=en dir=out}
L 4 60 120 80 120 {}
T {en} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=enb dir=out}
L 4 60 140 80 140 {}
T {enb} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=da dir=out}
L 4 60 160 80 160 {}
T {da} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=dab dir=out}
L 4 60 180 80 180 {}
T {dab} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=db dir=out}
L 4 60 200 80 200 {}
T {db} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=dbb dir=out}
L 4 60 220 80 220 {}
T {dbb} 55 214 0 1 0.2 0.2 {}
T {@symname} -20 245 0 0 0.2 0.2 {}
T {@name} -20 -35 0 0 0.2 0.2 {}
