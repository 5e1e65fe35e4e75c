# Logic bench: start-toggle case never ended

The self-checking bench (RTL inside the model, ideal parameters) ran its ramp, random and
power-down cases, then stopped at the 200 ms watchdog in the first start-toggle case.

Cause: the toggles of start ran over fifteen clock cycles, past cycle 13 where done rises, so
the case then waited for a done edge that had already passed. The watchdog then ended the
run with $fatal, so a controller that stalls would have been a bench that cannot run, not a
failure.

Fix: the toggles end in cycle 12, before the result. The watchdog now counts one failure,
checks how many codes and periods were checked, and prints the figures, so a controller that
never finishes its sequence fails the row with a count. A mutant that examines start in
cycle 14 alone never leaves idle and gives failures = 3 that way.
