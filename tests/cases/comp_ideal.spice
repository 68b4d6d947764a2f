* Comparator stand-in with a known trip point for comp_trip's bisection: at each strobe (clk rising) q
* takes the sign of the held vid - off, shifted by h toward its present state (trip off - h after a
* high decision, off + h after a low one), and keeps it while clk is low; off, h and vdd are set by
* the test.
.subckt comp vdd vss inp inn clk q qb ready dout
Bt vt vss V = v(inp, inn)
St vt vh vdd clk track
Ch vh vss 1p
.model track sw vt = 0.6 ron = 1 roff = 1e12
Bd qd vss V = v(clk, vss) > {vdd/2} ? {vdd} * u(v(vh, vss) - off + h * (2 * v(q, vss) / {vdd} - 1)) : v(q, vss)
Rd qd q 1k
Cd q vss 1p
Bb qb vss V = {vdd} - v(q, vss)
Rr ready vss 1meg
Ro dout vss 1meg
.ends
