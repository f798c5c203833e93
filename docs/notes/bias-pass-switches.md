# bias: NMOS pass switches near 0.4 V do not conduct at slow

What failed: at slow (ss, 1.08 V, -40 C) the relay and driver branches carried 30-40 % less than
their ratios, so the tail current fell from a ratio of 46 to 25 times the core current.

Cause: the power-down switches in series with the 8 uA relay and the 160 uA driver branch were
NMOS with the gate at VDDA, passing nodes near 0.4 V. With the source at 0.4 V, Vgs is 0.67 V
against a threshold near 0.6 V (body effect, -40 C), so each switch dropped 0.3-0.5 V and left the
PMOS mirror above it in triode.

Fix: PMOS switches on the high side (gate at SLEEP), where the node they pass sits at 0.6-0.8 V.
The switch that joins the driver diode to VBN carries no DC and stays NMOS, made wide (40u) so that
its resistance adds little to the driver's 1/gm.
