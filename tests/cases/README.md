# Test inputs written by the project

Small ngspice `wrdata` files, typed in for the tests of meas/: a good AC file with two complex
vectors (wrdata_ac.dat) and three broken ones (a non-number, a ragged row, a single row) that the
reader must refuse. Binary rawfiles for the tests are written by tests/test_meas.py itself.

merge_fingers_extracted.spice is a small netlist in the form Magic's extraction takes (one device a
finger, in shuffled order, with parasitic capacitors and a shorted dummy); merge_fingers_merged.spice
is its merged form, the answer that tools/merge_fingers.py must give.
