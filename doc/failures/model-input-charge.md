# Model: the comparator's input charge left out

The model took X as linear in the charge on it, with the comparator's input capacitance at
vref folded into c_top and the weights (design review E5). The idle input pair's gate charge is
not linear in X: `cmp_input_charge` read a bend of 0.38 LSB at code 32 and 0.30 LSB at code 480
against a capacitance linear about vref (typical, sar_core extracted). The charge sampled
with vin comes back as an error once X reaches the trip point, so the model's INL (at most
0.40 LSB in doc/model_linearity.md at 344ebeb) could understate the transistors' by that much.

Cause: the model had no term for it, and its bit weights, read from plate moves that swing X
over vref -+ VDD/8, carried part of the bend in them.

Fix: tools/model_params.py ramps the idle core's input over every level that X takes
(model/input_charge.cir) and writes the charge's bend about vref as a table; the model keeps
the charge on X at every plate move, c_top·x_new + bend(x_new) = c_top·(x + w) + bend(x), and
the weights are read with the bend taken out. At typical the table gives +0.49 LSB at code 32
and +0.30 LSB at code 480, and the model's INL over the same parameters goes from -0.09 to
+0.44 LSB without the bend to -0.05 to +0.87 LSB with it (model, slow ramp).

Found on the way: below about 0.25 V the pair is off and its drains float, so the charge there
depends on their history. The bench ramps up from an operating point that leaves them at the
gated supply's 0.38 V; in a conversion every window drains them first. Ramped down from the
top, as the model's fixture does, code 32 reads 0.49 LSB instead of 0.38 (0.46 over 1 ms).
Above 0.25 V both directions agree within 0.003 LSB.
