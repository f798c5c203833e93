# latch: kickback and power over budget

Kickback: the largest excursion at an input during evaluation is 363 mV at tt (307 mV slow,
408 mV fast), with each input driven from 5 kohm and 20 fF for the preamp's drains and wiring,
against 5 mV. It is common mode: the difference between the two inputs moves by 4.0 mV at tt,
1.6 mV at slow and 8.2 mV at fast. Cause: when CLKL rises, the tail falls from about 0.9 V to
ground and the input pair's channels form; their charge (W.L.Cox times about 0.6 V, about 20 fC a
device) is drawn through the 5 kohm source. Even 1 pF at each input left 19 mV. The excursion does
not decide anything (it is the same on both inputs and on every latch), but the preamp output must
recover from it before the next evaluation.

Power: 29.1 uW a latch at tt, 20.0 uW at slow and 41.7 uW at fast, with Q and QB toggling every
cycle, so 63 latches take 1.83 mW at tt and 2.62 mW at fast against 1.5 mW. There is no static
current (0.002 uA at the end of evaluation at tt). Cause: each cycle the input pair's channel charge
and the tail, DN and DP nodes are recharged from VDDD, about 120 fC at tt. The smaller
5.2u/0.46u input pair took 25 uW but 8.6 mV of offset.
