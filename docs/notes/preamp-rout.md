# Preamp output resistance: the unit's devices about as conductive as its load

What fails: row `preamp_rout` asks the unit's own devices at balance (load resistor taken out) for an
output resistance of at least ten averaging resistors. The preamp bench gives 5.51, 7.20 and 4.68 at
tt, slow and fast: the devices' conductance, about 51 uS at tt, nearly equals the 19.6 kohm load's.

Attempts (preamp bench at tt, `signoff sim signoff/cieflax.toml preamp`, on copies of the circuit
with the doubled clamp followers of `docs/notes/preamp-low-supply.md`, which leave this figure as it
was (5.51 either way); g_dev is the devices'
conductance, the ratio is the row's figure):

| attempt | change | g_dev, uS | ratio | gain |
|---|---|---|---|---|
| 0 | as drawn | 51.3 | 5.51 | 4.62 |
| 1 | input devices 29.4/0.5 um (same W/L) | 43.5 | 5.89 | 4.96 |
| 2 | PMOS sources 16/2 um in place of 8/1 um | 51.0 | 5.54 | 4.64 |
| 3 | PMOS sources 16/2 um and input devices 29.4/0.5 um | 47.3 | 5.97 | 4.99 |
| 4 | input devices 59/1 um | 41.6 | 6.80 | 5.53 |

Diagnostics on the same bench, each device group taken out in turn: without the clamp followers,
the equalizer, the neutralization capacitors or the latch on the outputs, g_dev stays at 51.3 uS;
without the PMOS sources the outputs fall and the unit leaves its operating point (192 uS). So
neither the clamps nor the sources' length set it, and tripling the input devices' length removes
only a fifth of it. What the rest is was not isolated here.

Cost of the attempts: longer input devices add gate capacitance on the hold nodes, whose settling
already misses its row (`docs/notes/th-drift-corners.md`), and longer PMOS sources add capacitance on
VBP, which set the slow bias recovery before (`docs/notes/bias-vbp-release.md`). None of the four
comes within a third of the bound, so none was adopted; the row stays pending with 5.51, 7.20 and
4.68.
