* Comparator stand-in with a known trip point for comp_trip's bisection: q follows the sign of
* vid - off, shifted by h toward its present state (trip off - h after a high decision, off + h after
* a low one); off, h and vdd are set by the test.
.subckt comp vdd vss inp inn clk q qb ready dout
Bd qd vss V = {vdd} * u(v(inp) - v(inn) - off + h * (2 * v(q, vss) / {vdd} - 1))
Rd qd q 1k
Cd q vss 1p
Bb qb vss V = {vdd} - v(q, vss)
Rr ready vss 1meg
Ro dout vss 1meg
.ends
