# th bench: no operating point at slow, and charge injection counted as drift

What failed: at slow the transient's operating point did not converge (gmin and source stepping
both failed). Separately, with the drift window starting when the switch gate fell through
vdda/2, the held difference shrank by up to 2.9 mV in every hold with a lumped load, in
proportion to the held value.

Cause: the hold nodes float in hold, which is where the run starts, and at -40 C the off switch
leaks too little to define them. At vdda/2 the gate still has channel charge left at the low
input, and the rest is injected after that point.

Fix: the bench gives the hold nodes an initial value (.ic) at the start of the first track's
input. The drift window starts when the P-side gate falls below 0.1 V and runs 2.5 ns from
there; the lumped-load drift is then 1.0 mV (fast) to 2.2 mV (slow). The pedestal before that
point is a common-mode step of about 15 mV and a differential gain error under 1 %.
