# Switch bench: gmin read as leakage

The first leakage figures of `switch` read 1.6 to 2 pA at every corner, and exactly cancelled
in the case with X high.

Cause: ngspice puts its default gmin (1e-12 S) across every junction, and its current looked
like the switch's.

Fix: the bench sets `.options gmin=1e-16 abstol=1e-15`.
