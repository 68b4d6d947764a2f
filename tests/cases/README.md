# Test inputs written by the project

Small ngspice `wrdata` files, typed in for the tests of meas/: a good AC file with two complex
vectors (wrdata_ac.dat) and three broken ones (a non-number, a ragged row, a single row) that the
reader must refuse. Binary rawfiles for the tests are written by tests/test_meas.py itself.
