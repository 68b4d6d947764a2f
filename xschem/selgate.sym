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
L 4 -60 280 60 280 {}
L 4 -60 -20 -60 280 {}
L 4 60 -20 60 280 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ph dir=in}
L 4 -80 40 -60 40 {}
T {ph} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst dir=in}
L 4 -80 60 -60 60 {}
T {rst} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=test dir=in}
L 4 -80 80 -60 80 {}
T {test} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tsel dir=in}
L 4 -80 100 -60 100 {}
T {tsel} -55 94 0 0 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=ein dir=out}
L 4 60 120 80 120 {}
T {ein} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=einb dir=out}
L 4 60 140 80 140 {}
T {einb} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=es dir=out}
L 4 60 160 80 160 {}
T {es} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=esb dir=out}
L 4 60 180 80 180 {}
T {esb} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=ex dir=out}
L 4 60 200 80 200 {}
T {ex} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=exb dir=out}
L 4 60 220 80 220 {}
T {exb} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=rsto dir=out}
L 4 60 240 80 240 {}
T {rsto} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=rstob dir=out}
L 4 60 260 80 260 {}
T {rstob} 55 254 0 1 0.2 0.2 {}
T {@symname} -20 285 0 0 0.2 0.2 {}
T {@name} -20 -35 0 0 0.2 0.2 {}
