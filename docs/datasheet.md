# Cieflax datasheet

Cieflax is a 6-bit, 200 MS/s flash analog-to-digital converter hard macro for the I/Q baseband of a
radio receiver, on IHP SG13G2 with the kit's 1.2 V devices. It converts a 0.8 Vpp differential input on
one clock and delivers offset-binary codes two cycles later. Between bursts it sleeps with its bias held
and converts again within 100 ns of waking. Offset and full scale are trimmed once, at test, by two 6-bit
codes. The comparators are 65 preamplifiers whose outputs are averaged by a resistive network, so that
each threshold carries a fraction of one unit's offset, followed by 63 StrongARM latches and a
bubble-correcting encoder.

Every figure below names where it comes from: the schematic (transistors, with the drawn preamp array
extracted where a bench holds it), the model (`cieflax/model.py`, its parameters from block simulations
at the same corner), or the routed encoder (the stock OpenROAD flow). Unless a figure names another run,
it comes from the clean-clone CI run of 7096bea (`bash .ci/run`, 2026-12-22).

## Features

- 6 bits at 200 MS/s; 0.8 Vpp differential full scale, LSB 12.5 mV
- bootstrapped NMOS track-and-hold onto 2.24 pF a side
- resistive averaging of the preamplifier outputs, terminated by two overrange units
- production trim of offset and full scale by two 6-bit ladder codes of 0.11 LSB a step
- power-down with the bias held and the clock free to run
- VDDA and VDDD each from 1.08 to 1.32 V, -40 to 85 C

## Pins

| pin | direction | level and use |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V: track-and-hold, ladder, preamplifiers, bias, sampling clock path |
| VDDD, VSSD | supply | 1.08 to 1.32 V, independent of VDDA: latches, clock generator, encoder |
| VINP, VINN | analog in | 0.8 Vpp differential full scale about VCMO (+-10 mV), from a 25 ohm source a side |
| VCMO | analog out | the ladder's own common mode, 0.66 V at mid trim, for the driver's common-mode loop; high impedance (200 kohm a tap), held by a divider in power-down |
| VREFP, VREFN | analog in | 0.947 V and 0.435 V at the pins (0.952 V and 0.428 V behind 10 ohm), decoupled on chip |
| IBIAS | analog in | 5 uA pushed into the pin |
| CLK | digital in | 200 MS/s, 50 % duty (45 to 55 % is allowed by the plan but was simulated at 50 % only), VDDD levels |
| PD | digital in | 1 = power-down, VDDD levels, shifted to VDDA inside; the clock may keep running |
| TRIM_T<5:0>, TRIM_B<5:0> | digital in | static, VDDD levels; code 32 is untrimmed |
| RST_N | digital in | encoder reset, active low |
| D<5:0> | digital out | offset binary, 0 for the most negative input; changes after CLK rising, two cycles after the sample |

## Operating conditions

| condition | range | note |
|---|---|---|
| VDDA, VDDD | 1.08 to 1.32 V | benched together at 1.08, 1.2 and 1.32 V; apart only in power-down, at VDDA 1.32 V with VDDD 1.08 V |
| temperature | -40 to 85 C | slow corner at -40 C, fast at 85 C |
| input common mode | VCMO +-10 mV | the trim bench at VCMO +-10 mV moved the full-scale error by 0.14 LSB at most (`make vcmo` on fb717bf) |
| clock | 200 MS/s, 1 ps rms jitter, 50 ps edges | 250 MS/s is a stretch figure from the model only |

## Timing

CLK rising ends tracking (the sample is taken about 0.16 ns after the edge at tt, from the model's fit of
the track-and-hold block), resets the latches and clocks the encoder's output register. During CLK high
the preamplifiers settle on the held sample. CLK falling fires the latches and clocks the encoder's Gray
register, which takes the code of the decisions held since the previous falling edge; about 0.35 to 0.9 ns later
(faster at fast, slower at slow: row `clock_track_delay`, which misses its 600 ps bound at slow) the
track-and-hold starts tracking the next sample until the next rising edge. D<5:0> follows two cycles
after its sample. After PD falls, the codes settle within 20.8, 25.8 and 25.8 ns at tt, slow and fast
(`wake.settle_ns`, schematic), against 100 ns.

## Performance

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| SNDR at 97 MHz, after trim, 5th percentile of 500 instances | >= 31.9 dB | 36.30 | 34.22 | 36.22 | model |
| SNDR at 250 MS/s, 121 MHz, 5th percentile (stretch) | >= 31.9 dB | 36.28 | 34.02 | 36.19 | model |
| DNL after trim, 95 % of instances within | <= 0.7 LSB | 0.409 | 0.420 | 0.509 | model |
| INL after trim, 95 % of instances within | <= 0.75 LSB | 0.442 | 0.572 | 0.473 | model; each instance trimmed at the corner shown, not once at tt |
| SNDR of one converter, 64 samples at 96.875 MHz, after trim | >= 31.9 dB | 36.72 | 34.90 | 36.95 | schematic |
| model against transistors on that record | <= 2 dB | 0.148 | | | model and schematic |
| offset after trim | <= 0.5 LSB | 0.009 | 0.257 | 0.184 | schematic |
| full-scale error after trim | <= 0.5 LSB | 0.076 | 0.245 | 0.035 | schematic |
| offset and full-scale error untrimmed | printed | 0.996, 0.182 LSB | | | schematic (tester histogram of `make trim`, 2026-12-21) |
| averaged preamp offset sigma, seven-unit slice, 60 samples | <= 1.5 mV | 1.15 | 1.15 | 1.16 | extracted slice |
| wake-up from power-down release | <= 100 ns | 20.8 | 25.8 | 25.8 | schematic |
| power at 200 MS/s | <= 12 mW | 10.49 (9.93 transistors, 0.56 encoder) | 6.47 | 15.52 | schematic and routed encoder |
| power-down current at 85 C | <= 20 uA | 10.24 | 8.84 | 16.61 | schematic and routed encoder |
| power-down current, VDDA 1.32 V, VDDD 1.08 V, 85 C | <= 20 uA | | | 15.86 | schematic and routed encoder |
| encoder: bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL |
| encoder: routing, antenna and DRC violations; setup and hold slack over slow and fast at 4.0 ns, 5 % derate | 0; >= 0 ns | 0; 0.068 (slow) and 0.125 ns (fast) | | | routed encoder |

The DNL and INL percentiles are optimistic: the model's latch offset sigma is below the latch_offset
bench's at tt and fast (4.45 and 5.39 mV against 5.50 and 7.62 mV, 8 fixed seeds on the extracted
slice).

Power is stated by the specification at tt only; the slow and fast figures are printed by the same bench.
The power-down figures add the routed encoder's leakage at each corner (0.33, 0.03 and 2.19 uA, and 1.78 uA
at VDDD 1.08 V), computed from the kit's cell netlists in ngspice at 85 C, because the kit's Liberty has
no 85 C view. The model's SNDR includes 1 ps rms of clock jitter, the hold capacitors' kT/C and the
preamplifiers' and latches' noise estimated from `.noise` (0.12 mV rms at the input at tt): ngspice has
no periodic noise analysis, so the noise is an estimate.

The model takes each threshold as the ladder tap (with the strings' segment mismatch) through the
averaging network solved as drawn (its links from the extraction), each preamplifier's input-referred
offset (3.07 mV sigma at tt from the kit's mismatch coefficients and simulated sensitivities), each
latch's offset (4.45 mV sigma at its input; the latch_offset bench gives 5.50 mV at tt) through the
network's gain (4.51), the kick of decided neighbours, and the ladder's kick at the latch instant. On
three mismatch samples of the converter's own netlist it gave 35.59, 36.24 and 36.34 dB where the
transistors gave 35.72, 35.45 and 35.82 dB (`make seeds` on 9002f47; README, Model).

## Trim at test

The tester takes a code histogram with both trim codes at 32: a slow ramp (or a sine) that overdrives
both ends, with at least 8 hits a code. `python3 -m cieflax.trim HISTOGRAM trim/steps_tt.csv` reads it,
finds the transition levels by the code-density method, fits offset and full-scale error, and prints
the pair of codes that leaves the smallest of the two errors (`docs/trim.md`). The codes are then
applied on TRIM_T and TRIM_B. At tt the procedure chose 39 and 22 from a histogram on transistors
(`make trim`, 2026-12-21); a part whose best pair leaves more than 0.5 LSB is out of trim range and the
command says so. The codes are chosen at tt and hold over the corners: the transistors give the
offset and full-scale errors above with the tt codes at slow and fast.

## Curves

![output spectrum at tt](spectrum_tt.png)

Output spectrum of the 64-sample record at tt, transistors with the encoder RTL (CI run of 7096bea).

![DNL and INL at tt](linearity_tt.png)

DNL and INL after trim of the median and the 95th-percentile instance of the model at tt (the instance
whose larger of the two is at that rank; CI run of 7096bea).

![SNDR against frequency](sndr_frequency_tt.png)

SNDR against input frequency at 200 MS/s, -0.5 dBFS, median and 5th percentile of 100 instances of the
model at tt (CI run of 7096bea).

![wake-up](wake_tt.png)

Codes after power-down release at tt, at 0.64 of full scale, against the code of a run that never
sleeps (transistors, CI run of 7096bea).

![the drawn preamp array](preamp_array_layout.png)

The drawn preamp array, 65 units and their averaging links, 1139 x 155.5 um (`layout/preamp_array.py`).

## Not met

These rows of the project's own block budgets are not met and stand in `signoff/pending` with their
figures: the preamplifier's output resistance against an averaging resistor (4.68 at fast against 10);
its saturation margin at ff, 85 C and 1.08 V (-31.9 mV); the bias's recovery after power-down (31.7 ns at
slow against 20); the track-and-hold's settling (1950 ps at slow against 1650) and hold drift (7.11 mV at
slow against 3.1); the latch's decision time (576 ps at slow against 200), commit margin (-103 ps at
fast), input common-mode recovery (51.5 mV against 20), offset (7.62 mV sigma at fast from 8 samples
against 4) and power (2170 uW at fast against 1500); the clock generator's track delay (915 ps at slow
against 600) and track window (1335 ps at slow against 1650). The track-and-hold is benched with the array's schematic and its extraction's wire
loads, not the extracted array. The clock's 45 and 55 % duty was not simulated on the converter.
