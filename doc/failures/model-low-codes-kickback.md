# Model: low codes one below the transistors at fast

With the weights measured around vref, the model still read 31, 63, 126 and 127 for codes 32,
64, 127 and 128 at fast, one below the committed transistor codes (block parameters without
mismatch, against doc/reference_codes.md), and `convert` at fast code 32 printed
model_err_lsb = 1 (signoff sim, transistors 32, model 31).

Cause: at code 32 the transistor run's X at each window stood 1.1 to 1.2 mV above the model's
from the second window on. A window that decides 0 with X far below the trip leaves about
+0.2 mV on the floating top plate (+0.29 mV at slow), while one near the trip leaves 0.01 mV;
the low codes take three such decisions first. A linear injection fitted at vref and
vref - VDD/8 also overstated the switch's charge step near 0 V by 0.6 mV at fast.

Fix: the block deck reads the lasting step of X from windows 1 mV and VDD/8 above the trip and
VDD/8 below it, and the model adds it after each window, linear in the overdrive up to VDD/8.
The injection is a table on the Ron grid from short transients. The model's codes then differ
from the reference by at most 1 at every corner (0 at fast codes 32, 127 and 128).
