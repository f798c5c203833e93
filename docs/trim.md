# Trim procedure

Offset and full-scale error are trimmed once, at test, by the two ladder codes TRIM_T and TRIM_B.
`cieflax/trim.py` reads a code histogram that the tester takes with both codes at mid scale (32),
finds the 63 transition levels, fits offset and full-scale error, and chooses the pair of codes whose
predicted residual errors are smallest.

```
python3 -m cieflax.trim HISTOGRAM STEPS [--write trim/codes.toml --run "text naming the run"]
```

## Method

Transition levels come from the code density (IEEE Std 1241, Standard for Terminology and Test Methods
for Analog-to-Digital Converters, histogram test). With CH[k-1] the number of samples below code k and
N the number of samples, a ramp from low_v to high_v gives T_k = low_v + (high_v - low_v) CH[k-1] / N,
and a sine between low_v and high_v gives T_k = C - A cos(pi CH[k-1] / N), where C is the midpoint and
A the half span. Levels are expressed in LSB of 12.5 mV about 0 V differential, so transition k is
ideally at k - 32.

Offset and full-scale error are those of the rows: the least-squares line T_k = (1 + g)(k - 32) + o over
k = 1 to 63, with full-scale error 31 g (`fit_line` in `cieflax/transitions.py`).

A trim code moves every tap of its string in proportion to the tap's height above VREFN. Unit k sits at
height k + 4 of 72 segments on the P string and at 68 - k on the N string, so transition k moves by

    top_lsb[TRIM_T] (k + 4) / 67 + bottom_lsb[TRIM_B] (68 - k) / 67

where top_lsb and bottom_lsb are the moves of transitions 63 and 1 in the step table. The procedure
predicts the fit for all 4096 pairs and takes the pair with the smallest worse of |offset| and
|full-scale error|. Pairs equal to 1e-9 LSB go to the smaller sum of squares, then to the pair nearer
the mid codes, then to the lower TRIM_T and the lower TRIM_B. When the best pair still leaves either
error above 0.5 LSB, the limit of the specification, the part is out of trim range and the command
fails without writing codes.

## Files

The histogram is a CSV file with these header lines, then the line `code,count` and one line
`code,count` for each code from 0 to 63 in order. Other lines that start with `#` are comments.

| header | value |
|---|---|
| `# stimulus:` | `ramp` or `sine` |
| `# low_v:` | ramp start or sine minimum, differential volts |
| `# high_v:` | ramp end or sine maximum, above low_v |
| `# samples:` | number of samples, equal to the sum of the counts |

Codes 0 and 63 must both have hits, because the stimulus has to pass both ends of the range for
transitions 1 and 63 to be found. A missing, repeated or out-of-order code, a negative or fractional
count, a count total that differs from `samples`, an unknown stimulus, a missing header, a span that does
not rise, and an empty, truncated or garbled file each stop the procedure with the file and line.

The step table is a CSV file with the line `code,top_lsb,bottom_lsb` and 64 rows for codes 0 to 63.
Entry top_lsb[c] is the move of transition 63 with TRIM_T = c and TRIM_B = 32, and bottom_lsb[c] the
move of transition 1 with TRIM_B = c and TRIM_T = 32, both in LSB and positive toward positive input.
Both are zero at code 32. `make steps` writes the table of the ladder bench at tt,
`trim/steps_tt.csv` (`tools/trim_steps.py`), and `make trim` uses it. The tests use
`tests/cases/steps_resistor.csv`, the table of the ladder's resistor model described below.

With `--write`, the command writes these keys. The converter benches read only `trim_top` and
`trim_bottom` (`cieflax/trimcodes.py`).

| key | value |
|---|---|
| `trim_top`, `trim_bottom` | the chosen TRIM_T and TRIM_B |
| `generated_by` | the command line |
| `run` | the text given with `--run`, naming the run that took the histogram |
| `histogram`, `steps` | the input files |
| `untrimmed_offset_lsb`, `untrimmed_full_scale_lsb` | fitted from the histogram |
| `trimmed_offset_lsb`, `trimmed_full_scale_lsb` | predicted through the step table, not measured |

## Verification

The tests in `tests/test_trim.py` feed histograms of quantizers with known offset and full-scale error
of both signs, ramp and sine, and recover both within 0.01 LSB.

The ladder's resistor model in the tests solves the ladder bench's network for every pair of codes: two
strings of 72 segments and the fixed and graded trim segments, all from `rppd_ohms()` and
`trim_widths()` in `tools/netlists.py`; 23.8 ohm for the fine and coarse switch of the selected path;
the bench's 10 ohm in series with VREFP and with VREFN, each carrying both strings' current; and the two
VCMO resistors between RP32 and RN32, 2 x 183.6 kohm of rhigh (the VCMO switches left out). The switch
resistance is the bench's `path_p_ohm` less the trim segments, 23.8 ohm at codes 0, 32 and 63 alike.
Its table gives a step of 0.1101 LSB and a range of +3.524 and -3.413 LSB at the top transition.

The committed `trim/steps_tt.csv` comes from the ladder bench at tt on the current netlist (schematic,
`python3 tools/trim_steps.py`, which runs `signoff sim signoff/cieflax.toml ladder --corner tt`,
2026-12-21). It gives paths of 57.94, 256.75 and 493.71 ohm at codes 0, 32 and 63, a string of 1812.83
ohm, steps of 0.1101 to 0.1102 LSB and a range of +3.525 and -3.413 LSB. The model's table differs from
it by at most 0.0004 LSB.

The R7 test sweeps offset and full-scale error from -4.5 to +4.5 LSB in steps of 0.1 LSB and keeps the
2392 cases whose end moves lie within the table's range. It chooses codes from the model's table,
applies them through the model itself and fits again. The prediction alone leaves at most 0.050 LSB
offset and 0.051 LSB full-scale error. Through the model, 2390 cases meet 0.07 LSB offset and 0.13 LSB
full scale, and full-scale error stays within 0.079 LSB in every case. The other two, offset +3.5 and
-3.5 LSB with no full-scale error, leave 0.077 LSB offset and are listed misses. The reference sources'
10 ohm carry both strings' current, so a code at one end also changes the span of both strings, and
the table's single-end moves include that change. Codes that trim the ends in opposite directions
cancel it, which a sum of single-end moves cannot predict. The model departs from the prediction by up
to 0.027 LSB in offset and 0.035 LSB in full scale. With the sources' resistance removed, the model
departs from the prediction by at most 0.005 LSB (the VCMO resistors) and every case meets both bounds. The far transition's move under
each code, which the bench does not print, would let the procedure separate the two effects.

The sweep fits the codes' moves once and adds each case's own fit, since the fit is linear in the
levels. A test checks that every 20th case gets the same codes and errors from `choose()`.

A test also runs the procedure on the committed `trim/steps_tt.csv` for six errors of both signs, up to
2.3 LSB: the codes lie within 1.5 codes of the moves worked out by hand at 0.110 LSB a code, and the
predicted errors stay below 0.06 LSB.

The converter's own tester histogram at tt (`make trim`, `trim/histogram_tt.csv`, the preamp array
extracted) gives an untrimmed offset of +0.996 LSB and a full-scale error of -0.182 LSB, and the
procedure picks TRIM_T = 39 and TRIM_B = 22 (`trim/codes.toml`), predicted to leave -0.010 and -0.029
LSB. The `trim` bench measures the
converter with those codes at tt, slow and fast; its figures are in the README.
