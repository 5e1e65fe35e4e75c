# Trim array: first cut overshot its range and missed the step limit

The first trim array used binary-weighted elements steered between the two nodes. Its range was
about +54 and -54 mV and the steps near the end words exceeded 2.5 mV (schematic, trim_sweep,
typical).

Cause: the offset follows (Id/gm)·ln(C_A/C_B), which is not linear in the steered capacitance,
so equal elements give steps that grow towards the ends, and the total was sized with too much
margin.

Fix: the word is decoded into 31 graded elements, each sized so that its step lies near
2.43 mV, with a fixed share on both nodes that sets the ratio at the end words. The element
sizes were fitted from an all-32-word sweep. The range is now +38.8 and -36.4 mV with steps of
2.41 to 2.44 mV at typical (schematic).

Those steps were measured under earlier simulator settings. Under Gear with a 20 ns step limit
(front-end-time-step.md) the signoff run at 3f26ae6 reads 3.83 mV between words -16 and -15
and 2.56 mV between -10 and -9, so trim_step is missed again and the element sizes must be
refitted from a sweep under the current settings (pending).

The refit from the sweep under the present settings is in trim-step-refit.md.
