# Comparator: input capacitance that follows X

At the slow corner, code 32 converted to 23 (9 LSB low), while codes 127 to 384 were within
1 LSB (schematic, `convert`, 512-unit shunt). At typical, code 32 read 29.

Cause: the input device (lvt, W·L = 24 um2) sits on X. Between windows its source and drain are
at 0 V, so during sampling at a low input it is below threshold and adds little capacitance,
while near vref, where the conversion ends, its channel is formed and adds about 200 fF. Charge
conservation on X then pulls X low as it rises from a low input towards vref, and the code
comes out low. The error grows at slow, where the lvt threshold is highest.

State: open. The shunt correction (dac-gain-parasitic.md) removes the linear part only. The
fixes left are a smaller input pair (the offset budget allows W·L down to about 2 um2 at
sigma 4 mV, with the trim array refitted to the new node capacitance) or holding the input
device in the same state during sampling and conversion. `dc_codes` stays on the pending list
until then.
