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
Both are zero at code 32. The table from the ladder bench is not in the project yet. Until it is,
`tests/cases/steps_resistor.csv` holds the table of the ladder's resistor model described below.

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
of both signs, ramp and sine, and recover both within 0.01 LSB. The ladder's resistor model in the
tests has two strings of 72 equal segments, 64 trim taps of 0.00398 of a string each, a tap-tree path
of 0.014 of a string and the two 20 kohm VCMO resistors (22.5 strings) between RP32 and RN32. The tap
and path were fitted to the `ladder` bench at tt (schematic, `signoff sim signoff/cieflax.toml ladder
--corner tt`, 2026-12-21), which gives a step of 0.116 LSB and a range of +4.20 and -3.26 LSB at the
top transition. The model's table matches these within 0.003 LSB.

The R7 test sweeps offset and full-scale error from -4.5 to +4.5 LSB in steps of 0.1 LSB, keeps the 2767
cases whose end moves lie within the table's range, chooses codes from the table, applies them through
the resistor model itself and fits again. The prediction alone leaves at most 0.060 LSB offset and 0.062
LSB full-scale error. Through the model, 2719 cases meet 0.07 LSB offset and 0.13 LSB full scale. The
other 48 miss on offset by up to 0.099 LSB and are kept as listed misses. They need offsets from 1.6 to
3.9 LSB of either sign. In these cases the two ends are trimmed apart, so RP32 and RN32 differ by
about the offset being trimmed, and the current in the VCMO resistors pulls the middle taps toward each other. This moves
the fitted offset by up to 0.046 LSB from the prediction. A table of single-end moves cannot predict
this. With ten times the VCMO resistance, every case meets both bounds in the same model. Full-scale
error stays within 0.069 LSB in every case.

No histogram from the converter or a tester has been trimmed yet, and `trim/codes.toml` still holds
the mid codes. These figures come from the resistor model, not from a simulation of the ladder with
the chosen codes.
