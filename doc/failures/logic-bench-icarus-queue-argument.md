# Logic bench: Icarus crashed before time 0

The first build of verif/caudal_sar_model_tb.sv (RTL inside the model, ideal parameters)
printed nothing and vvp ended with a segmentation fault (exit 139).

Cause: Icarus 13 crashes while it elaborates `size()` of a queue that is passed to an
automatic task as an argument (`task automatic stream(input real values[$])`); gdb showed the
fault in the queue's `vpi_get` during compile cleanup, before any statement ran.

Fix: the inputs of a stream are a queue of the module, and `stream` takes no argument. The
bench then ran 839 conversions with failures = 0. tools/logic_bench.py reports a vvp exit
other than 0 as a bench that cannot run.
