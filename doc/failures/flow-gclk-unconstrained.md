# Controller flow: gclk output left unconstrained

The first flow run (flow/sar_ctrl.tcl, routed design, each corner alone) routed with no
violation, but check_setup reported one unconstrained endpoint and one output without an
output delay at both corners, and tools/flow_report.py refused the reports.

Cause: gclk, the clock gate's output to the delay line, had no output delay. A generated
clock on the port, tried next, makes it a clock source but still leaves the port unchecked.

Fix: gclk is timed as data against clk with the other outputs' delays in flow/sar_ctrl.sdc,
which bounds its latency through the gate and the tree (0.62 ns at the fast corner). The
next run had no unconstrained endpoint, with slack 0.5772 ns at slow and 0.1059 ns at fast.
