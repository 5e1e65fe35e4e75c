# Power split tests: femtojoule errors passed

The first tests of the power split (tests/test_plots.py, no simulation) still passed with
the decision count set to 8 instead of 9 and with the code's bits read in reverse order.

Cause: `pytest.approx` has a default absolute tolerance of 1e-12, larger than the test's
energies (100 fJ to 45 pJ), so any two of them compared equal.

Fix: every comparison of an energy in joules gives `abs=0`; the tests now fail for a count of
8 decisions, reversed bits, rise and fall energies swapped, the record's pairs taken in the
wrong order and a doubled bias pin.
