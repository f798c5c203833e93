# th: full-scale step not settled in 1.65 ns at slow

What failed: with the array on its own bias block and ladder and 690 fF of extracted wiring on each
hold line, a full-scale step settles to 1.25 mV in 1885 ps at slow (row `th_settling`, 1650 ps). It
is 2.63 mV off at 1.65 ns and 0.92 mV off when the 2.05 ns track ends. At tt it takes 1611 ps and at
fast 1521 ps.

Cause: each hold node carries the 2.24 pF capacitor (2.46 pF at wcs), the array's input gates and
690 fF of wiring, about 6.5 pF in all, behind the 25 ohm source and 12.1 ohm of switch. The time
constant is then near 240 ps, and 0.1 LSB of a full-scale step needs 6.5 of them (1.57 ns), on top of
the 0.25-0.3 ns that the bootstrapped gate takes to turn on at slow. By the same estimate the extracted
wiring alone adds about 0.14 ns. A larger hold capacitor makes it worse (3.36 pF: 2.05 mV off at the end of track).

Open: the source's 25 ohm takes two thirds of the time constant and the capacitor cannot go below
2 pF, so the remaining levers are a switch near 6 ohm at slow (about twice today's 112u, with a boost
capacitor grown to match) and a faster start of the boosted gate. Neither was tried here.
