# Window: reset and supply cut came too soon after le fell

In the first window timer, rst_n and gate_n followed le's fall with a gap shorter than the
output latch's hold time, so the latch could take the buffers' reset state instead of the
decision (schematic, comparator bench, typical).

Cause: rst_n, gate_n and le were decoded from the same window detector with no delay between
them.

Fix: a chain of four L = 2.5 inverters (late_n in sar_delay) holds rst_n and gate_n for about
8 to 16 ns after le falls over the corners, which covers the latch's hold time.

The inverter chain was not enough under Gear integration with a 50 ns step limit: the front end
read dec = 1 for word +15 at vin = 0.30 V, 150 mV below vref. The decision itself was right
(latch_n low through the window), but one accepted time step took le's fall, the 10 ns hold and
the reset together, so the latch saw the buffers' reset state. With a 1 ns step limit the same
read was 0.

Second fix: the hold delay is a ramp that falls on one bias unit (50 nA) into the next stage's
gate, 106 ns at typical in a 1 ns-step front-end run, followed by two inverters. No step of 50 ns can then hold both edges, and
the real circuit gets far more hold margin at no cost, because the comparator draws no current
once it has decided. The front-end reads that failed now agree with the 1 ns runs.
