# Model benches: a $fatal at time 0 left Icarus spinning

The parameter-file test with a missing key never ended: vvp ran for 10 minutes and grew to
9.6 GB (tests/test_model.py, Icarus 13).

Cause: after the model's $fatal at time 0 the other time-0 processes still ran, and the
bench's clock loop, started before fclk was set, waited #(0.5e9 / 0) forever at time 0.
The parameter reader also looped on $feof, which a last line without its newline never sets.

Fix: each bench's clock and sequence wait for fclk > 0, and the reader stops on the first
$fgets that returns nothing. Both failures now exit at once with the model's FATAL line.
