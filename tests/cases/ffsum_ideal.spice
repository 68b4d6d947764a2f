* Summing network stand-in for comp_trip's bisection: while ph1d is high the summing node is
* vcmi +- (knet v(x2p, x2n) + vnet)/2, else vcmi; knet and vnet are set by the test.
.subckt ffsum inp inn tp tn x1p x1n x2p x2n vcm vcmo vcmi ein einb es esb ex exb
+ ph1d ph1db en enb ph2d ph2b rst vdd vss outp outn
Bp outp vss V = v(vcmi, vss) + u(v(ph1d, vss) - 0.6) * (knet * v(x2p, x2n) + vnet) / 2
Bn outn vss V = v(vcmi, vss) - u(v(ph1d, vss) - 0.6) * (knet * v(x2p, x2n) + vnet) / 2
.ends
