# Front end: trim search failed under the trapezoidal method

The `trim` bench on the nominal front end (schematic, typical, trapezoidal method with
trtol = 1) read an untrimmed offset of -0.46 mV, and then found no trip point within 64 mV of
vref at word -1, so trim failed on a die that is well inside the range.

Cause: the comparator's output latch and the kit's logic lose or flip their state under the
trapezoidal method (logic-flops-transistor-level.md), so single reads of the test pin were wrong.
The same front end reads -2.05 mV under Gear integration and -1.93 mV under Gear with
reltol = 1e-4.

Fix: Gear integration for every deck (signoff/caudal_sar.toml).
