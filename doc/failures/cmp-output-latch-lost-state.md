# Comparator: output latch lost its state between windows

The kit latch (dlxtp) behind the comparator's buffers flipped after le fell in the first
comparator bench, so dec did not hold the decision to the next clock edge (schematic, typical).

Cause: with ngspice's default truncation-error tolerance the time step grew across the latch's
fast internal edge, and the latch's feedback node settled on the wrong side. The same happened to
the logic's flip-flops at transistor level (see logic-flops-transistor-level.md).

Fix: the comparator decks run with Gear integration and `trtol=1` (their own `.options` line),
and the configuration sets Gear integration for every deck (signoff/caudal_sar.toml). The latch
has kept its state in the comparator benches since.
