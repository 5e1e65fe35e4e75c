# Model parameters: a precharged core made every read slow

With a second comparator held in precharge in the block deck (for .noise), each trip read
of the front end took 8 CPU-s instead of 3, and the block simulations 130 CPU-s at typical,
against a budget of 90 (tools/model_params.py, schematic blocks, sar_core extracted).

Cause: the precharged core's nodes sit in every transient, at a bias point that keeps the
solver's iterations up, and the .noise analysis also ruled out KLU for the whole deck.

Fix: the noise fixture is its own circuit (model/noise.cir), loaded into the same ngspice
session by `source` after the front-end reads, which run with KLU. The block simulations
now take 55 to 70 CPU-s.
