# Window timer: evaluation time spread too far over the corners

The first window timer used plain inverters as detectors on its current-starved ramps, and its
t_win spread too far between the slow and fast corners for the window limits of the timing
plan (schematic, delay bench).

Cause: an inverter's threshold follows both Vtn and Vtp, so the trip time inherited the whole
threshold spread on top of the bias current's.

Fix: each detector is a long pmos (L = 2) against a hold device on one bias unit, so it trips
where the pmos current overcomes 50 nA, about 1 V below vdd. The trip then follows the bias
current, as the ramp does. cmp_resolve shows slack at every corner (schematic).
