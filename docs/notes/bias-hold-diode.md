# bias: a narrow hold diode does not hold the tail density

What failed: a hold diode at the tails' density and length, 0.2u/1u at 1 uA, sat 18 mV (tt),
57 mV (slow) and -20 mV (fast) away from an 8u/1u tail at 40 uA.

Cause: the kit's NMOS model has a strong width dependence at fixed W/L and L = 1u: at 5 uA per um of
width, Vgs is 0.394 V for 8u fingers, 0.409 V for 4u, 0.419 V for 2u, and narrow devices add a
corner-dependent narrow-width shift. Only 8u fingers match the tails exactly.

Fix: the hold diode is 0.4u/2u at the tails' density (1 uA), within +4, +20 and -11 mV at tt, slow
and fast (in the macro it runs at 0.85 uA and holds VBN 14 mV low at tt); every
device that must match the tails in the active state (driver, VBP sink) is built from 8u/1u
fingers. The hold error only sets where VBN starts at release; the driver removes it with its 4 ns
time constant.
