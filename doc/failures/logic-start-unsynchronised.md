# Controller: start taken straight into the sequence

start came from the host's clock into `go = cycle == 15 && start`, which fed the counter, smp,
done and the nine register bits through separate paths (design review E2). With start rising
within a few tenths of a nanosecond of the gated clock's edge that ends cycle 15, the counter
can take the new conversion while the register, smp and done keep the old state: the
conversion then runs from the last result instead of mid-code, done stays high through it, and
the code is off by up to the old code minus 256. The RTL bench could not see it: every register
takes the same zero-delay value.

Cause: an asynchronous input decided by more than one flip-flop.

Fix: start passes two flip-flops on the gated clock, cleared in pd and stopped with the clock
there, and go is taken from the second (rtl/sar_ctrl.sv); flow/sar_ctrl.sdc declares the path
from the start port false. The logic bench drives start at seeded random phases against clk,
a third of the rises within 1 ns after a rising edge and a third within 1 ns before one, and
falls within 1 ns of the edges that open cycles 13 to 15; it checks each conversion's code, that
the last result stays held with done high until the sampling edge, and that this edge comes
more than two and less than three periods after start rises. The controller without the
synchroniser fails it (84 failures), and so does a single flip-flop (72); the netlist test
checks that start reaches the first flip-flop's D alone and that flip-flop's output the
second's alone. The first conversion after pd is released now starts two periods later
(20.5 us instead of 10.5 us in the whole-ADC decks, whose stop times moved by 10 us).
