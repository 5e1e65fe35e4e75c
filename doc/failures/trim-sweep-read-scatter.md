# Trim sweep: single trips scattered once bypass was off

With bypass off in the front end (doc/failures/whole-adc-bypass-latch.md) and the DAC and the
switch drawn, the `trim_sweep` bench at typical read a largest step of 2.636 mV against the
trim_step row's 2.5 mV (`signoff sim signoff/caudal_sar.toml trim_sweep --corner typical
--samples 0`, tree at e5af9b5, 10 ns step limit). The steps on either side of it were
2.430, 2.636, 2.336, 2.505 and 2.355 mV (words +10 to +15): one word's trip read about
0.15 mV off, and its neighbours' steps moved by the same amount the other way. Word 0 read
-4.666 mV and word -16 +33.88 mV, as at 344ebeb, so the front end itself had not moved.

Cause: numerical. A trip is found by bisecting vin, one transient a read. At a 10 ns step limit
the time steps across the window's fast edges land differently from one read to the next, and
near the trip that moves the decision by a fraction of a millivolt; the figure is a difference
of two trips, so each trip's error counts twice. The sweep at 344ebeb, with bypass, had read
2.486 mV at the same limit.

Fix: the sweep reads at a 5 ns step limit (tools/trim_bench.py). On the same tree the steps then
run smoothly from 2.336 to 2.486 mV (range 36.24 mV), in 700 CPU-seconds against 731 at 10 ns.
The trim procedure's own reads keep their 20 ns limit with a 2 ns reread of an undecided read;
they judge one trip against vref, not a difference.
