# clkgen: tracking window at slow

What failed: the delay from CLK falling to PHI_TRK rising is 540 ps at tt (within 0.3-0.6 ns) but
933 ps at slow, so with CLK high 55 % of the period the track-and-hold tracks for 1.48 ns at slow
against 1.65 ns (1.73 ns at 50 % duty; 1.82 ns at tt and 1.97 ns at fast at 55 %).

Cause: the latch needs 617 ps at slow to decide 1 mV after CLKL rises, and CLKL rises 263 ps after
CLK falls, so tracking cannot start before about 880 ps at slow; the delay line is a weak inverter
loading a 5.5u x 5.5u cap_cmim, a gate delay, so that it grows with the latch at slow.

Fix: none within this latch; the delay was set for the latch, not for the tracking window. A faster
latch at slow, or a faster CLKL path, would give the time back.
