v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 300 80 300 {}
L 4 -80 -20 -80 300 {}
L 4 80 -20 80 300 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
L 4 -100 40 -80 40 {}
T {inp} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
L 4 -100 60 -80 60 {}
T {inn} -75 55 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=outp dir=out}
L 4 80 80 100 80 {}
T {outp} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=outn dir=out}
L 4 80 100 100 100 {}
T {outn} 75 95 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vcmo dir=in}
L 4 -100 120 -80 120 {}
T {vcmo} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ib dir=inout}
L 4 -100 140 -80 140 {}
T {ib} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ph1 dir=in}
L 4 -100 160 -80 160 {}
T {ph1} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ph1b dir=in}
L 4 -100 180 -80 180 {}
T {ph1b} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ph2 dir=in}
L 4 -100 200 -80 200 {}
T {ph2} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ph2b dir=in}
L 4 -100 220 -80 220 {}
T {ph2b} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=rst dir=in}
L 4 -100 240 -80 240 {}
T {rst} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=rstb dir=in}
L 4 -100 260 -80 260 {}
T {rstb} -75 255 0 0 0.15 0.15 {}
T {@symname} -40 305 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
