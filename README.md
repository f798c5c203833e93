# Cieflax

Cieflax is a 6-bit, 200 MS/s flash ADC hard macro for the I/Q baseband of a radio receiver, on IHP SG13G2
with its 1.2 V sg13_lv devices. It converts a 0.8 Vpp differential input (LSB 12.5 mV) on a single clock,
sleeps between bursts with its bias held, and is meant to convert within 100 ns of waking. Its offset and
full scale are trimmed in production by two 6-bit codes, one for each end transition of the reference
ladder. The technique is resistive averaging: 65 preamplifiers drive an rppd network that pulls each
output toward the line through its neighbours, so the input-referred offset falls well below a single
unit's, and the two end units, taken three LSB beyond full scale with longer end links, terminate it.
The whole converter is hand-written SPICE on kit devices; the encoder is SystemVerilog and runs inside the
transistor simulation through ngspice's d_cosim.

## Block diagram

```
 VINP/VINN --> th (bootstrapped NMOS T/H, 2.24 pF cap_cmim a side) --> VHP/VHN ---------------+
 VREFP/VREFN --> ladder (two rppd strings, PMOS tap trees at the VREFP ends) --> RP<k>, RN<k> -> preamp_array
 TRIM_T<5:0>, TRIM_B<5:0> -+        +--> VCMO (middle taps; held by a divider in power-down)  (65 units,
 IBIAS, PD --> bias (Widlar core, VBN and VBP drivers, VDDP header) --> VBN, VBP, VDDP -------> averaging)
 CLK, PD --> clkgen --> PHI_TRK (T/H), CLKL (latches), CLKD (encoder)                           |
                                                       T<63:1> <-- 63 x latch (StrongARM + SR) <-+
                                  encoder (rtl/encoder.sv) --> D<5:0>, offset binary, 2 cycles latency
```

| block | file | what it is |
|---|---|---|
| `th` | `cir/th.sp` | differential bootstrapped NMOS switches (112/0.13 um), 2.24 pF hold capacitors, PHI_TRK high tracks |
| `ladder` | `cir/ladder.sp` (generated) | two rppd strings of 72 segments of about 25 ohm from VREFN, a fixed and 63 graded trim segments (about 5.6 to 8.5 ohm) for equal steps, two PMOS switches (fine and coarse) in every path to VREFP, VCMO from the middle taps through 200 kohm |
| `preamp` | `cir/preamp.sp` | two NMOS pairs with cross-joined drains, rppd loads with PMOS sources, cross-gated clamp, neutralization |
| `preamp_array` | `cir/preamp_array.sp` (generated), `layout/preamp_array.py` | 65 units, about 3.7 kohm averaging links, longer links at the ends; drawn, and simulated extracted |
| `preamp_slice7` | `cir/preamp_slice7.sp` (generated), `layout/preamp_array.py` | the seven-unit slice of the offset row; drawn, and simulated extracted |
| `latch` | `cir/latch.sp` | StrongARM, skewed inverters and an SR latch |
| `bias` | `cir/bias.sp` | Widlar core on IBIAS, 200 uA VBN and VBP drivers, power-down hold, VDDP header |
| `clkgen` | `cir/clkgen.sp` | PHI_TRK and the equalizer from a sampling path on VDDA; CLKL and CLKD on VDDD; all stopped in power-down |
| `levelshift` | `cir/levelshift.sp` | VDDD to VDDA level shifter for PD and the twelve TRIM bits |
| `cieflax_adc` | `cir/cieflax_adc.sp` (generated) | the top level with on-chip decoupling (400 pF on VDDD, 300 pF on VDDA, half of each damped) and the co-simulated encoder |
| encoder | `rtl/encoder.sv` | registered thermometer, 3-input majority bubble correction, one-hot, Gray ROM, binary register |

The generated netlists are written by `tools/netlists.py` (`make netlists`); edit the generator, not them.

## Pins

| pin | kind | value |
|---|---|---|
| VDDA/VSSA, VDDD/VSSD | supply | 1.08 to 1.32 V each, independently |
| VINP, VINN | analog in | 0.8 Vpp differential full scale about VCMO, from a 25 ohm source a side |
| VCMO | analog out | the ladder's common mode, 0.66 V at mid trim, for the driver's common-mode loop |
| VREFP, VREFN | analog in | 0.947 V and 0.435 V (decoupled on chip) |
| IBIAS | analog in | 5 uA pushed into the pin |
| CLK | digital in | 200 MS/s, 50 +-5 % duty |
| PD | digital in | 1 = power-down, VDDD levels; the clock may keep running |
| TRIM_T<5:0>, TRIM_B<5:0> | digital in | static, VDDD levels; code 32 is untrimmed; one code moves its end transition by 0.11 LSB, range +3.5 and -3.4 LSB |
| RST_N | digital in | encoder reset, active low |
| D<5:0> | digital out | offset binary, changes after CLK rising |

## Results

Every figure below comes from one run, `bash .ci/run` on a clean clone of commit 02ce53e on 2026-12-20
(`signoff run signoff/cieflax.toml`, verdict `SIGNOFF OPEN`), and every one is from the schematic: no
block is drawn yet, and the model is not built. The table is printed by `tools/results_table.py` from
that run's `build/signoff/cieflax/spec/values.csv`. A pending row stands in `signoff/pending` with its
reason; "not measured" means that its bench does not exist yet.

| row | figure | limit | corners | worst | where | source | status |
|---|---|---|---|---|---|---|---|
| sndr_model | model.sndr_db | >= 31.9 dB | tt, slow, fast | not measured | | | pending |
| sndr_250_model | model.sndr_250_db | >= 31.9 dB | tt, slow, fast | not measured | | | stretch |
| dnl_model | model.dnl_p95_lsb | <= 0.7 LSB | tt, slow, fast | not measured | | | pending |
| inl_model | model.inl_p95_lsb | <= 0.75 LSB | tt, slow, fast | not measured | | | pending |
| offset_trimmed | trim.offset_lsb | <= 0.5 LSB | tt, slow, fast | 0.0356 | slow | schematic | met |
| fullscale_trimmed | trim.fullscale_lsb | <= 0.5 LSB | tt, slow, fast | 0.8761 | fast | schematic | pending |
| offset_untrimmed | untrim.offset_lsb | printed LSB | tt | 0.0195 | tt | schematic | stretch |
| fullscale_untrimmed | untrim.fullscale_lsb | printed LSB | tt | 0.7315 | tt | schematic | stretch |
| preamp_offset_sigma | slice.offset_mv | <= 1.5 mV | tt, slow, fast | 1.174 | fast, sigma of 60 samples | schematic | met |
| wake_up | wake.settle_ns | <= 100 ns | tt, slow, fast | 52.5 | slow | schematic | met |
| power | adc.power_mw | <= 12 mW | tt | 10.46 | tt | schematic | met |
| pd_current | pd.current_ua | <= 20 uA | tt, slow, fast | 19.13 | fast temp=85 | schematic | met |
| function_tt | adc.sndr_db | >= 31.9 dB | tt | 35.76 | tt | schematic | met |
| function | adc.sndr_db | >= 31.9 dB | tt, slow, fast | 33.96 | slow | schematic | met |
| model_agreement | adc.agree_db | <= 2 dB | tt | not measured | | | pending |
| encoder_bench | logic.failures | <= 0 | tt | not measured | | | pending |
| encoder_reset | logic.reset_unknowns | <= 0 | tt | not measured | | | pending |
| encoder_route | flow.violations | <= 0 | tt | not measured | | | pending |
| encoder_setup | flow.setup_slack_ns | >= 0 ns | tt | not measured | | | pending |
| encoder_hold | flow.hold_slack_ns | >= 0 ns | tt | not measured | | | pending |
| encoder_period | flow.period_ns | <= 5 ns | tt | not measured | | | pending |
| encoder_derate | flow.derate_pct | >= 5 % | tt | not measured | | | pending |
| preamp_gain | preamp.gain | >= 3.5 | tt | 4.617 | tt | schematic | met |
| preamp_saturation | preamp.sat_margin_mv | >= 0 mV | tt | 128.6 | tt | schematic | met |
| trim_step | ladder.trim_step_top_lsb | <= 0.125 LSB | tt | 0.1161 | tt | schematic | met |
| trim_range | ladder.trim_range_top_at_0_lsb | >= 3 LSB | tt | 4.197 | tt | schematic | met |
| vcmo_hold | ladder.vcmo_pd_shift_abs_mv | <= 5 mV | tt | 0.4345 | tt | schematic | met |
| bias_recovery | bias.recovery_ns | <= 20 ns | tt | 40.36 | tt | schematic | pending |
| vbn_time_constant | bias.vbn_tau_ns | <= 5 ns | tt | 4.214 | tt | schematic | met |
| preamp_low_supply | preamp.sat_margin_mv | >= 0 mV | fast | -31.87 | fast vdd=1.08 | schematic | pending |
| array_ends | array_ends.end_error_worst_lsb | <= 0.1 LSB | tt | 0.07036 | tt | schematic | met |
| th_settling | th.settle_ps | <= 1650 ps | tt | 1315 | tt | schematic | met |
| th_drift | th.drift_mv | <= 3.1 mV | tt | 3.458 | tt | schematic | pending |
| th_hd3 | th.hd3_dbc | <= -45 dBc | tt | -74.96 | tt | schematic | met |
| th_on_resistance | th.ron_ohm | <= 25 ohm | tt | 8.402 | tt | schematic | met |
| th_stress | th.stress_v | <= 1.5 V | tt | 1.365 | tt | schematic | met |
| latch_decision | latch.decision_ps | <= 200 ps | tt | 261.1 | tt | schematic | pending |
| latch_kickback | latch.kickback_mv | <= 5 mV | tt | 363.3 | tt | schematic | pending |
| clock_track_delay | clkgen.trk_rise_ps | >= 300 and <= 600 ps | tt | 543.9 | tt | schematic | met |

The converter's SNDR on its 64-sample record is 35.8 dB at tt, 34.0 dB at slow and 37.0 dB at fast;
power at tt is 10.46 mW, of which 9.46 mW is drawn by the transistors and 1.0 mW is the encoder's
planning estimate (the encoder runs as RTL and draws nothing in simulation). The full-scale error is
that of the mid trim codes: the trim procedure that chooses codes is not built yet.

![spectrum at tt](docs/spectrum_tt.png)

## Running it

Two commands do everything on a machine of this kind (Debian with the IHP SG13G2 kit under `PDK_ROOT`,
ngspice 45, Icarus Verilog, KLayout and `signoff` installed). Each installs the Python packages it
imports (numpy, scipy, matplotlib, pytest) first:

```
make demo     # the converter at tt on a 96.875 MHz sine: prints SNDR, ENOB and power, writes docs/spectrum_tt.png
make check    # the tests, the pending list and the sign-off of every configuration (what .ci/run calls)
```

`make demo` runs the `adc` bench through `signoff sim` and draws the spectrum of its 64 codes.
`.ci/run` installs make and pip from Debian's packages, checks that the machine's own tools are there,
and runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the
specification at the tt, slow and fast corners, the drawn array's DRC, LVS and extraction, and the
planted faults. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which CI prints, with its best figure and
reason.

Other targets, none of them run by CI:

| target | what it does |
|---|---|
| `make trim` | the tester histogram at tt on transistors (`histogram` bench, six runs side by side, about 570 converter cycles) and the trim codes that `cieflax/trim.py` picks from it: writes `trim/histogram_tt.csv` and `trim/codes.toml` |
| `make steps` | the ladder's trim-step table `trim/steps_tt.csv` from the ladder bench at tt |
| `make layout` | the drawn unit, slice and array (`build/layout/*.gds`, never committed) and their LVS schematics |
| `make crossings` | each block's bench at the four crossings of `crossings/crossings.toml`, outputs in `build/crossings/` |
| `make vcmo` | the trim bench at tt with the input common mode 10 mV above and below VCMO |
| `make seeds` | the `adc` bench at tt with three fixed mismatch seeds |
| `make converged` | the `adc` bench at tt at reltol 1e-4 |

## Trim

The production trim is described in `docs/trim.md`. At tt the tester histogram of `make trim` (546
samples of a slow ramp at the mid codes, run of 2026-12-21, schematic with the extracted array) gives
an untrimmed offset of +1.05 LSB and a full-scale error of -0.16 LSB; the procedure picks TRIM_T = 39
and TRIM_B = 21, which the step table predicts to leave -0.01 LSB and +0.04 LSB. Its narrowest code got
7 hits, one short of the 8 a code that the procedure asks for: the ramp gives 8 a LSB on average, and
narrow codes get fewer. The converter benches apply those codes at every corner.

TRIM_FIGURES

## Cost

Every converter bench runs the whole converter as transistors, the array extracted from its layout,
with the encoder RTL co-simulated by Icarus, through ngspice 45 with one thread, KLU and the
trapezoidal method at reltol 1e-3, a 200 ps print step, saving only the output bits, the supplies and
their currents. Its cost follows the number of simulated clock cycles, which `cieflax/cost.py` counts
from the benches' own constants and the rows' corners; `tests/test_cost.py` fails above 500 cycles in
one CI run or a run over 70.

COST_TABLE

The spectrum in `docs/spectrum_tt.png` is drawn by `cieflax/plot_spectrum.py` from the codes of the `adc`
bench at tt (`make demo` writes it again).
