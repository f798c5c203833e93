# Latch input common mode at CLK rising: 44 to 52 mV from rest against 20

What fails: row `latch_cm_recovery` (the latch inputs' common mode at CLK rising less its rest value,
latch bench on the extracted slice) is 46.7, 43.7 and 51.5 mV at tt, slow and fast against 20 mV.

Cause (`docs/notes/latch-real-node.md`): each evaluation pulls the common mode of the preamp outputs
down by about 130 mV through the input pair's channel charge, the reset lifts it by about 70 mV, and
the outputs return through their 20 kohm loads on about 100 fF, a time constant near 1.5 ns, so about
a third of the disturbance is left when the next hold begins.

Attempts, each made for another latch row and read here as well (latch bench at tt, `signoff sim`, on
copies of the circuit; figures at tt):

| attempt | change | common mode at CLK rising |
|---|---|---|
| landed | | 46.7 mV (CI run of 651ac0a) |
| 1 | input pair 24/0.2 um (`docs/notes/latch-offset.md`, attempt 1) | 76.8 mV |
| 2 | cross pairs twice as wide (`docs/notes/latch-offset.md`, attempt 2) | 46.4 mV |
| 3 | tail 3 um (`docs/notes/latch-power.md`, attempt 1) | 47.2 mV |
| 4 | SR stage PMOS 1.8 um (`docs/notes/latch-power.md`, attempt 2) | 46.7 mV |
| 5 | buffer PMOS 0.8 um (`docs/notes/latch-power.md`, attempt 3) | 46.7 mV |

The latch's own sizes move the figure by a few millivolts unless the input pair grows, which makes it
worse. A remedy has to act on the preamp outputs' common mode: a faster return (lower load resistance,
which costs gain) or a common-mode reset of the outputs while the equalizer is on, neither tried
here. The row stays pending.
