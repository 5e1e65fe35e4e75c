# Window: reset and supply cut came too soon after le fell

In the first window timer, rst_n and gate_n followed le's fall with a gap shorter than the
output latch's hold time, so the latch could take the buffers' reset state instead of the
decision (schematic, comparator bench, typical).

Cause: rst_n, gate_n and le were decoded from the same window detector with no delay between
them.

Fix: a chain of four L = 2.5 inverters (late_n in sar_delay) holds rst_n and gate_n for about
8 to 16 ns after le falls over the corners, which covers the latch's hold time.
