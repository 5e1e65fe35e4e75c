# Controller flow: the synchroniser's input listed as unconstrained

With start declared asynchronous (`set_false_path -from [get_ports start]`), the first flow
run after the start synchroniser routed with no violation, but check_setup listed one
unconstrained endpoint at both corners, `start_sync[0]$_DFF_PP0_/D`, and tools/flow_report.py
refused the reports (`timing_slow.rpt: unconstrained endpoints`). Keeping an input delay on
start beside the false path lists the same endpoint.

Cause: OpenSTA counts an endpoint whose only path is false as unconstrained, which is what a
synchroniser's first flip-flop must be.

Fix: tools/flow_report.py reads the listed endpoints and accepts that one alone; any other
unconstrained endpoint, or a count that does not match the list, still fails. The next run
read no violation, slack 0.5933 ns at slow and 0.1076 ns at fast.
