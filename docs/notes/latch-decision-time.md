# latch: 1 mV decision takes 261 ps at tt, 617 ps at slow

What failed: from CLKL at 50 % to the first of Q and QB at 50 %, a 1 mV input takes 261 ps at tt,
617 ps at slow and 164 ps at fast, against 200 ps. About 300 sized variants of the StrongARM (tail,
input pair, cross pairs, resets, SR latch) were simulated; none came under 250 ps at tt or 490 ps at
slow, and those near those figures drew more than the power budget.

Cause: regeneration settles around the outputs' balance point near VDDD/2, where the cross NMOS
and PMOS have together only VDDD - Vtn - |Vtp|, about 0.1-0.2 V at slow (1.08 V, -40 C, Vtp 0.53 V
at 0.13u), so the time constant there is 20-45 ps at tt and 45-110 ps at slow. The large-signal
path (tail, input pair, outputs, buffers and SR latch) alone takes about 150 ps at tt and 240 ps
at slow even for 100 mV. The largest gain came from the cross NMOS at 0.3u, where the kit's
reverse short-channel effect lowers Vth to 0.39 V at slow.

Consequence: clkgen starts tracking (PHI_TRK rising) 540 ps after CLK falls at tt, 933 ps at slow
and 362 ps at fast, which covers CLKL's own delay plus the latch's decision at every corner.
