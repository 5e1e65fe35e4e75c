# Drawn switch: two 5 um NMOS fingers leaked at the limit

The first layout of sar_switch drew the NMOS as two 5 um fingers with X on the shared middle
diffusion, to halve X's junction area. LVS matched, but `switch` read leak_pa = 154 at fast
(limit 150) on the extracted switch and 155 on the two-finger schematic, against 5.4 with one
10 um finger.

Cause: the kit's nfet_01v8 model at L = 0.15 um gives fingers of 5 um or less a different fit
from wide ones. Off-leakage at ff, 70 C, Vds = 0.99 V, per um of width: 8 to 17 pA for
W = 0.42 to 5 um, 2.7 at 6 um, 0.49 to 0.57 from 7 um up. The low-Vt PMOS showed no such step.

Fix: MN is one 10 um finger, as in the schematic; MP keeps two 5 um fingers with X on their
shared middle diffusion. `signoff run signoff/sar_switch.toml` reads 5.54 pA at fast on the
extracted switch.
