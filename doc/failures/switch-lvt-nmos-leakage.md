# Sampling switch: low-Vt NMOS leaked 20 times the limit

An early sar_switch used nfet_01v8_lvt for headroom at the slow corner. In the block's own
leakage test (schematic, fast corner, 70 C, X and the input at opposite ends of the range) it
leaked about 3 nA per 10 um of width, against the 150 pA that keeps droop under 0.25 LSB in
60 us.

Cause: the low-Vt device's subthreshold current at 70 C and 1.98 V.

Fix: a standard-Vt NMOS (w=10, l=0.15), with a low-Vt PMOS covering the top of the input range.
`switch` now reads 5.4 pA at fast.
