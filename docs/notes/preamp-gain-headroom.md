# Preamp gain against headroom

With rppd loads alone, a gain of 3.5 needs about 0.35 V of load drop at balance, because the input
devices reach only gm/Id of about 16 per volt once their sources ride 0.36 V above VSSA. The first cut
(20/0.34 input devices, 8.5 kohm loads) gave a gain of 2.9 at tt, 1.2 V, with the outputs at 0.85 V.

Fix: PMOS current sources (8/1, gate VBP from the bias block) carry about 25 of each output node's
40 uA, so a 20 kohm load drops 0.3 V. The unit's gain is 4.7 at tt (bench `preamp`). This is the
split of load current that the second review proposed for headroom at low supply. VBP is a new port
of `preamp`, `preamp_array` and `bias`.
