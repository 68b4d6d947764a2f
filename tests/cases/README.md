# Test inputs written by the project

Small ngspice `wrdata` files, typed in for the tests of meas/: a good AC file with two complex
vectors (wrdata_ac.dat) and three broken ones (a non-number, a ragged row, a single row) that the
reader must refuse. Binary rawfiles for the tests are written by tests/test_meas.py itself.

merge_fingers_extracted.spice is a small netlist in the form Magic's extraction takes (one device a
finger, in shuffled order, with parasitic capacitors and a shorted dummy); merge_fingers_merged.spice
is its merged form, the answer that tools/merge_fingers.py must give.

logic_tb_fault_icarus.log is the Icarus output of logic_tb's testbench under the planted fault
window_bound_doubled (two failed checks), the known text for the summary parser of benches/logic_tb.py.

logic_flow_slow.rpt, logic_flow_fast.rpt and logic_flow_metrics.json are cut from runs of the stock
flow on rtl/selftest.sv; logic_flow_negative.rpt, logic_flow_no_hold.rpt, logic_flow_garbled.rpt and
logic_flow_no_drc.rpt are typed in (a negative slack, a missing hold line, a garbled number, a missing
DRC section) for the parsers of benches/logic_flow.py.

comp_ideal.spice is a clocked comparator stand-in with a set trip point and hysteresis (B-sources),
and ffsum_ideal.spice a summing network with a set gain and offset from x2, typed in for the
known-answer tests of benches/comp_trip.sp's bisection (tests/test_comp_trip.py).
