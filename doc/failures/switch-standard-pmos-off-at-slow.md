# Sampling switch: standard PMOS never conducted at the slow corner

With a standard pfet_01v8 in the transmission gate, the slow corner (ss, 1.62 V, 0 C) left the
PMOS off over the whole 0.045 ... 0.855 V input range of the SNDR tone (about 98 kohm per
10 um at 0.855 V), so the NMOS alone set the resistance where its overdrive fades.

Cause: the PMOS threshold with body effect exceeds VDD - vin over the range.

Fix: pfet_01v8_lvt at its minimum length of 0.35 um, which takes over above about 0.7 V.
`switch` reads ron_max_kohm = 2.29 at slow.
