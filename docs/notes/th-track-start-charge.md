# th: input tied to VSSA at the start of each track

What failed: at the start of each track the bottom-plate switch (XMB, gate on the boosted node) and the
bottom plate's grounding switch (XMCB, on ENABLE_B) conducted together, so each input was joined to
VSSA for about 0.1 ns (tt) to 0.25 ns (slow). ENABLE_B fell through 0.5 V some 40 ps after the boosted
gate passed VIN + Vth, because a 2u NMOS pulled down about 40 um of gates.

Measured on a scratch bench of the T/H alone (inputs held at VCMO +-0.2 V behind 25 ohm, 3 pF lumped
load on each hold node, PHI_TRK from a VDDA inverter of 12u/20u), charge over the first 0.4 ns of the
second track:

| design | corner | charge drawn, high / low side | of which input to VSSA through XMCB | lowest bottom plate |
|---|---|---|---|---|
| before | tt | 221 / 138 fC | 31 / 23 fC | -0.108 V |
| before | slow | 153 / 90 fC | 22 / 19 fC | -0.083 V |
| XMCB on a one-gate NAND of PHI_TRK and PD_B | tt | 285 / 222 fC | none | -0.37 V |
| same, XMCT 48u | tt | 262 / 192 fC | none | -0.20 V |
| ENABLE_B inverter 8u/8u | tt | 198 / 123 fC | 10 / 10 fC | -0.107 V |
| ENABLE_B inverter 8u/8u | slow | 146 / 83 fC | 12 / 12 fC | -0.081 V |
| same, XMCB 24u (kept) | tt | 218 / 133 fC | not instrumented | -0.060 V |
| same, XMCB 24u (kept) | slow | 160 / 92 fC | not instrumented | -0.044 V |
| same, XMCB 24u (kept) | fast | 256 / 163 fC | not instrumented | -0.083 V |

Cause: most of the charge is not the short. The hold node returns from its sampling pedestal (24 mV
below the input at tt, about 130 fC into 5.3 pF), and the input lifts the boost capacitor's bottom plate
from VSSA to VIN. The path from the input to VSSA carried 31 fC at tt. Releasing the bottom plate
earlier removes that path but lets the gate charge pull the floating plate to -0.37 V, which puts about 1.57 V
from PHI_TRK to the pass node's pull-down at tt, and the input then supplies the whole gate charge, so it draws more.

Fix: the final ENABLE_B inverter is 8u/8u, so the grounding switch turns off as the bottom switch
turns on and the bottom plate stays held while the top plate meets the gate. Of the 10 fC left through
XMCB, about 7 fC flows before the gate rises (the pass node discharging into the grounded plate) and
does not come from the input. XMCB is then widened to 24u, because at fast the plate still fell to
-0.14 V and put 1.48 V between it and ENABLE_B (1.42 V with 24u, scratch bench); the firmer hold costs
about 20 fC of input charge. Settling on the scratch bench is 1358 ps (tt), 1665 ps
(slow) and 1218 ps (fast), as before the change within 10 ps.

The T/H bench prints the charge with the array as load as `track_charge_fc` (row `th_track_charge`).
Its bound, 448 fC, is what resetting the 2.24 pF hold capacitor to VCMO would draw at an input
extreme (0.2 V). A bound that the inherent part alone nearly fills (a quarter of the 0.9 pC of a
full-scale step, 224 fC) was rejected: at fast the kept design draws 242 fC with the array.
