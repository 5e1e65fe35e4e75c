# Sampling switch: charge injection of a 20 um NMOS

A 20 um NMOS left a step of -1.1 mV (0.7 LSB) on X at smp fall with vin = 0.045 V at the slow
corner (schematic, block bench).

Cause: channel charge and overlap coupling scale with width, and the standard NMOS carries
most of the charge at low input.

Fix: w=10; the step is now -0.34 mV there, and the top of the range is set by the low-Vt PMOS,
so the resistance target still holds.
