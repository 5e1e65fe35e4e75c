# Planted faults: a faults-only run also reruns the clean rows

`signoff run signoff/caudal_sar.toml --only faults`, on a copy of the tree with the switch fault
alone listed, patched its copy and caught the fault in 18 s (switch_leakage 73,938 pA against
150 at fast), then started a clean run of the specification's rows, whole-ADC conversions
included, to show that the caught row passes without the patch. That run ended without a
verdict; run whole, it would take most of a CI run.

Cause: a fault must turn a passing item into a failing one, so without the main run's figures
the faults check makes its own.

Fix: faults are checked here by the patched bench alone (`signoff sim` on a patched copy) and
by the layout fault's `signoff run signoff/sar_core.toml --only drc,faults`, whose clean run is
short. In CI the whole run supplies the clean figures.
