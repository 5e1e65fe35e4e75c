# Front end: trip points moved with the simulator's time step

The trim sweep on the front end (schematic, typical, Gear) stopped at word -13 with no trip
point near its guess, and single reads were not monotonic in vin: at word -15, 0.486 V read 1,
0.488 V read 0 and 0.491 V read 1.

Cause: numerical, not the circuit. The same trip-point search, run with different step limits,
gave for word 0 and word -15 (mV from vref):

| settings | word 0 | word -15 |
|---|---|---|
| Gear, 1 ns step limit (reference) | -2.09 | 34.09 |
| Gear, 20 ns | -2.09 | 34.09 |
| Gear, 50 ns | -2.16 | 34.91 |
| Gear, trtol 1, 50 ns | -1.97 | 19.97 |
| trapezoidal, trtol 1, 20 ns | 3.28 | 41.03 |

Fix: front-end reads run under Gear with a 20 ns step limit (tools/trim.py), which agrees with
the 1 ns reference within the 0.1 mV resolution of the search. Each read costs about 1.5 times
more, so the trim searches were trimmed to 0.2 mV resolution and reuse the word search's reads.
The whole-ADC decks keep a 50 ns limit with reltol 1e-4 for run time. Their codes moved by
one or two codes (341 to 343 at typical) between runs that differed only in solver settings,
so a single whole-ADC code carries about that much numerical uncertainty.

With the set/reset output latch and the kit cells from their extracted layouts, 20 ns no longer
agreed with 1 ns (0.21 mV at word 0): steps across the sampling switch's turn-off, not the step
limit as such, misplaced the charge on X. The read that replaced these settings is in
front-end-sampling-edge-step.md.
