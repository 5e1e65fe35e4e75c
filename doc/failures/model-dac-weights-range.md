# Model: DAC weights measured away from the conversion's range

The model read one code below the transistors at six of the nine reference codes at typical
(32, 64, 127, 128, 255 and 384 read 31, 63, 126, 127, 254 and 383; doc/reference_codes.md),
with parameters from the block simulations of tools/model_params.py (sar_core extracted, the
other blocks schematic, no mismatch). At code 64 the transistor run's X at the last window was
0.62 mV above the model's.

Cause: each bit's weight came from plate moves with X at 0.55 to 1.0 V, where the comparator's
input pair adds more gate capacitance than near vref (cmp-input-capacitance.md), so bit 8
measured 0.12 % short. The switch's charge step as it opens (-0.55 mV at vref, typical) was
not modelled; the trip read in vin hid it at mid-code only.

Fix: the block deck moves the plates around vref as a conversion does (vin sampled at
vref - VDD/8, plate 8 up and down, plate 7 down to vref, the lower plates each down and up),
and the model steps X by the switch's injection measured at the sampled level. The offset
is now the comparator's threshold on X. All nine codes at typical then equal the reference.
