# Preamp input devices short of saturation at ff, 85 C and 1.08 V

What failed: row `preamp_low_supply` (saturation margin of the input devices with the unit fully
steered, fast process at 85 C and VDDA 1.08 V) was -31.9 mV (preamp bench, CI run of 651ac0a); the
same bench at the crossing fast_hot_low (ff, 85 C, 1.08 V, passives bcs) gave the same -31.9 mV.

Cause: fully steered, both tails' 80 uA flow into the low output node, and the follower clamp of
`docs/notes/preamp-saturation.md` (one 8/0.5 um NMOS from VDDP, gated by the high node) holds that node
only one follower gate-source voltage below the high node. At ff, 85 C and 1.08 V that voltage, at
the follower's share of the 80 uA, leaves the conducting input device too little drain-source voltage;
stronger followers (attempts 5 to 7 below) raise the margin, which bears this out.

Attempts (preamp bench, schematic, `signoff sim signoff/cieflax.toml preamp` at tt, slow and fast on
copies of 063a911's circuit; margin at fast and 1.08 V; gain at tt, slow, fast):

| attempt | change | margin at fast, 1.08 V | gain | rout over R_avg at tt |
|---|---|---|---|---|
| 0 | as landed | -31.9 mV | 4.62, 4.73, 4.37 | 5.51 |
| 1 | PMOS sources 8 to 9 um (more of the node current from the sources) | -26.5 mV | 4.23, 4.23, 4.06 | 4.62 |
| 2 | input devices 29.4/0.5 um in place of 20/0.34 (same W/L) | -64.7 mV | 4.96, 5.09, 4.69 | 5.89 |
| 3 | input devices 30/0.34 um | -55.6 mV | 4.95, 5.10, 4.66 | 5.24 |
| 4 | input devices 14/0.34 um | -10.1 mV | 4.29, 4.36, 4.10 | 5.81 |
| 5 | clamp followers one 16/0.5 um device | +29.5 mV | 4.62, 4.73, 4.34 | 5.51 |
| 6 | clamp followers one 16/0.3 um device | +27.6 mV | 4.62, 4.73, 4.36 | 5.51 |
| 7 | clamp followers two 8/0.5 um devices | +13.6 mV | 4.62, 4.73, 4.36 | 5.51 |

Wider or longer input devices lower their gate-source voltage, which raises their source with the gate
fixed and takes drain-source voltage away: attempts 2 and 3 lose margin. Narrower ones gain it but
raise the offset (attempt 4: about 1.2 times the unit sigma, near the slice row's 1.5 mV). The clamp
follower acts only when the unit is steered; at balance its gate and source are equal and it draws
nothing, so attempts 5 to 7 leave the gain and the output resistance as they were.

Attempt 7 in the converter's blocks: drawn as two more devices in the clamp row (M9A M10A M10B M9B;
two 8 um devices, because the kit's threshold moves with finger width and one 16 um finger is not two
8 um devices, attempt 5 against 7), DRC and LVS of the unit, slice and array passed
(`signoff run signoff/preamp_array.toml`), and the benches on the extracted slice gave
(`signoff sim` at each corner, 2026-12-21):

| bench | tt | slow | fast | as landed |
|---|---|---|---|---|
| latch_offset, sigma of 8 seeds | 4.03 mV | 4.66 mV | 4.20 mV | 4.76, 5.30, 4.44 |
| latch: decision, commit margin, 63 latches | 292.3 ps, -59.7 ps, 1529 uW | stopped | 185.2 ps, -103.6 ps, 2180 uW | 290.7 / 577.1 / 184.6 ps |
| array_ends (schematic array with wire loads) | | | 0.162 LSB | 0.144 LSB |

At slow the latch bench stopped: after the fully steered hold, the next evaluation began about
0.9 mV nearer the threshold than with one follower a node (-0.09 mV where the landed circuit gives
-1.01 mV for a hold sized to -1 mV), so its half-size pass decided the other way, the input was no
longer linear in the hold, and the secant's hold did not land within 1 mV +-10 %. The stronger
followers, on while a unit is steered, are the only change; how they leave more of the last sample
at -40 C was not traced. At fast they also move the end units' thresholds further.

Withdrawn: the circuit keeps one 8/0.5 um follower a node, and `preamp_low_supply` stays pending at
-31.9 mV. The next step is a clamp that is off again before the equalizer releases (its gate pulled
to VSSA with the equalizer), or a lower input common mode at low supply; neither was tried here.
