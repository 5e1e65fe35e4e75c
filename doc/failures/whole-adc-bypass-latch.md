# Whole ADC: bypass landed the output latch on the wrong state

The power deck ran with `bypass=1`, as did function, convert, cmp_resolve and the front end.
On a copy of the top level whose blocks draw their supply through zero-volt branches
(tools/split_supplies.py, needed for the power split), an electrically null change, the deck
at typical read code 255 and then 251 where both must be 255.

Run at commit 015a38e (sar_core extracted, the other blocks schematic), `signoff sim
signoff/caudal_sar.toml power --corner typical`, with the deck copied once with `bypass=1`
and once with `bypass=0`:

| bypass | first code | second code | power |
|---|---|---|---|
| 1 | 255 | 251 | withheld (a wrong code) |
| 0 | 255 | 255 | 1.0815 uW, 19.5 CPU-minutes |

With `bypass=1` bit 2 of the second conversion read 0 (of the nine code bits only code2
differed between the two reads). The waveforms of the same case in the design review (E7)
show why: X sat 5.6 mV above vref through that window and dec was 1, then in the one time step
in which le fell from 1.80 to 0.02 V (2.48 ns), dec fell to 0.13 V. This run saved only the
code pins, so that reading is the review's.

Cause: numerical. Bypass skips the evaluation of a device whose terminal voltages moved less
than the tolerance since the last iteration. As le closes the comparator's output latch, its
kit NAND2 pair becomes bistable within a single step, and with some devices held at their
old evaluation Newton converged on the other state. The sources changed nothing electrically;
they changed the matrix and so the step sequence, which is why the same deck had read 255
twice without them.

Fix: no deck in which a latch closes sets bypass (function, convert, power, cmp_resolve and
the front end of trim and trim_sweep). The power deck runs on the split copy, prints each
block's power, and its two codes must equal the committed short-step reference
(reference_power), as the codes of function and convert already must.
