# Comparator: the load-matching latch sat metastable

A second dlxtp sits on the other buffer so that both latch nodes see the same load. Clocked like
the real one, it came out of the operating point undecided (schematic, comparator bench).

Cause: a latch has no preferred state at the operating point, and a failed operating point
becomes a transient one that leaves it at its mid-point. The dummy has no use for a stored state.

Fix: the dummy is held transparent (its gate tied to vdd), so it follows its input and has no
state of its own, and its input load on the buffer is unchanged. The benches set the real
output latch with a `.nodeset`.
