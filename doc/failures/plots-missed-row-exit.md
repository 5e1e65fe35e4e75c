# Datasheet plots: a missed row stopped the trim plot

`make plots` ran the trim sweep at typical (sar_core extracted, front end schematic) to its
end, printed all 32 trip points, and then stopped with "signoff sim trim_sweep at typical
failed"; no plot was written.

Cause: `signoff sim` exits non-zero when a row is missed, and trim_step is (2.52 mV against
2.5 mV). The script read that exit as a failed simulation.

Fix: tools/plots.py judges the run by its messages (a command that exited with an error, an
ngspice error, a SIGNOFF ERROR) and then requires all 32 words in the bench's log.
