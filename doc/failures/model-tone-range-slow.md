# Model bench: the SNDR tone left the input range at slow

The first model run at slow stopped before Icarus: a tone of 0.95 x VDD/4 about vref spans
0.065 to 0.835 V, above VDD/2 = 0.81 V (`model` bench, slow, no mismatch).

Cause: at 1.62 V the codes span vref -+ VDD/4 = 0.045 to 0.855 V, which reaches past the
input range 0 to VDD/2.

Fix: the tone is centred in the span that both allow (0.045 to 0.81 V at slow) with 0.95 of
its half width as amplitude, and the bench prints both spans.
