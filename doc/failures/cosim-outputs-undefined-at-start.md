# d_cosim controller: code read at 1.6 ns

`function` at typical (schematic, controller in Icarus through d_cosim, first run) printed
code_read = 0 for code 341, with every code bit read at 6 nV.

Cause: the controller's registers are x until power-down's first edge, and dac_bridge puts x
out at mid-supply, so done's kit buffer crossed half the supply at 1.56 ns. The read-back took
that crossing as done's rise and read the code pins 1 us later, long before the conversion.

Fix: benches/adc_convert.cir counts done's rise and le's falls from 1 us after power-down is
released (t_pd + 1 us). The same run then read 341 with done at 75.5 us.
