# DAC weight deck: a parameter in the control block

A deck that toggles each DAC bit and reads the step on the top plate (sar_switch and sar_dac,
slow corner, schematic) stopped at its first measure with `RHS "vdd/1024" invalid`, and no
weight was printed.

Cause: ngspice expands `{vdd}` in the netlist only; inside `.control` the brace expression is
passed on as text.

Fix: `.csparam vdd_c={vdd}` and `vdd_c` in the control block, as the switch bench does. The deck
then read bit weights of 258.17, 129.09, 64.54 ... 1.0085 LSB.
