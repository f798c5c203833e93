# Cieflax

Cieflax is a 6-bit, 200 MS/s flash ADC hard macro for the I/Q baseband of a radio receiver, on IHP SG13G2
with its 1.2 V sg13_lv devices. It converts a 0.8 Vpp differential input (LSB 12.5 mV) on a single clock,
sleeps between bursts with its bias held, and is meant to convert within 100 ns of waking. Its offset and
full scale are trimmed in production by two 6-bit codes, one for each end transition of the reference
ladder. The technique is resistive averaging: 65 preamplifiers drive an rppd network that pulls each
output toward the line through its neighbours, so the input-referred offset falls well below a single
unit's, and the two end units, taken three LSB beyond full scale with longer end links, terminate it.
The whole converter is hand-written SPICE on kit devices; the encoder is SystemVerilog. The macro's
netlist runs it inside the transistor simulation through ngspice's d_cosim; the converter benches run
the transistors alone and then the same RTL on the latch lines they saved (`cieflax/replay.py`).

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
| `preamp_array` | `cir/preamp_array.sp` (generated), `layout/preamp_array.py` | 65 units, about 3.7 kohm averaging links, 18.2 um links to the end units; drawn, simulated extracted in the converter, pd, bias and array_ends benches, and as its schematic with its extraction's wire loads (`cir/preamp_array_wl.sp`) in the T/H bench |
| `preamp_slice7` | `cir/preamp_slice7.sp` (generated), `layout/preamp_array.py` | the seven-unit slice of the offset row; drawn, and simulated extracted |
| `latch` | `cir/latch.sp` | StrongARM, skewed inverters and an SR latch |
| `bias` | `cir/bias.sp` | Widlar core on IBIAS, 200 uA VBN and VBP drivers, power-down hold, VDDP header |
| `clkgen` | `cir/clkgen.sp` | PHI_TRK and the equalizer from a sampling path on VDDA; CLKL and CLKD on VDDD; all stopped in power-down |
| `levelshift` | `cir/levelshift.sp` | VDDD to VDDA level shifter for PD and the twelve TRIM bits |
| `cieflax_core`, `cieflax_adc` | `cir/cieflax_adc.sp` (generated) | the core: every block up to the latch lines T<63:1> and the encoder clock CLKD, with on-chip decoupling (400 pF on VDDD, 300 pF on VDDA, half of each damped); the macro: the core and the co-simulated encoder |
| encoder | `rtl/encoder.sv` | 3-input majority bubble correction on the latch lines as their SR stages hold them, one-hot, Gray ROM, Gray register on CLK falling, binary output register on CLK rising; routed by the stock OpenROAD flow with sg13g2_stdcell (`flow/encoder/`, `benches/flow.py`) |
| model | `cieflax/model.py`, `cieflax/blocks.py`, `cieflax/characterize.py` | the converter's behavioural model and the block simulations that give its parameters at each corner (Model, below) |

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

Figures come from the schematic, with the seven-unit slice and the 65-unit preamp array simulated
extracted (capacitance only) wherever a bench holds them, except the T/H bench, which takes the array's
schematic with its extraction's wire loads; the model rows come from the model, whose block simulations
take the array's network and hold-line couplings from its extraction; the encoder rows from its RTL and
the routed encoder. The trim codes are 39 and 22 from the tester histogram. Every figure is from the
clean-clone CI run of 7096bea (`bash .ci/run`, 2026-12-22), whose verdicts were SIGNOFF OPEN for
`cieflax` (every failure on the pending list; the three planted faults caught) and SIGNOFF PASS for
`preamp_array`, with 385 tests passed and 2 listed misses. `signoff/pending` lists every row not met,
with its figure and reason; `docs/datasheet.md` gives the same figures for a user of the macro.

| row | limit | tt | slow | fast | run | status |
|---|---|---|---|---|---|---|
| sndr_model (model.sndr_db, 5th percentile of 500) | >= 31.9 dB | 36.30 | 34.22 | 36.22 | model | met |
| sndr_250_model | >= 31.9 dB | 36.28 | 34.02 | 36.19 | model | stretch |
| dnl_model, inl_model (95 % of instances) | <= 0.7, <= 0.75 LSB | 0.409, 0.442 | 0.420, 0.572 | 0.509, 0.473 | model, each instance trimmed at the corner shown, not once at tt; optimistic: its latch offset sigma, 4.45 and 5.39 mV at tt and fast, is below the latch_offset bench's 5.50 and 7.62 mV (extracted slice) | met |
| model_agreement (adc.agree_db) | <= 2 dB | 0.148 (model 36.86 dB) | | | adc | met |
| model_averaging (model.averaged_sigma_mv, own row) | <= 1.5 mV | 1.23 | 1.23 | 1.25 | model | met |
| function_tt, function (adc.sndr_db) | >= 31.9 dB | 36.72 | 34.90 | 36.95 | adc | met |
| power (adc.power_mw) | <= 12 mW | 10.49 (9.93 transistors, 0.56 routed encoder) | | | adc | met |
| offset_trimmed (trim.offset_lsb) | <= 0.5 LSB | 0.009 | 0.257 | 0.184 | trim | met |
| fullscale_trimmed (trim.fullscale_lsb) | <= 0.5 LSB | 0.076 | 0.245 | 0.035 | trim | met |
| offset_untrimmed, fullscale_untrimmed | printed | 0.996, 0.182 | | | untrim, from the tester histogram | stretch |
| preamp_offset_sigma (slice.offset_mv) | <= 1.5 mV | 1.15 | 1.15 | 1.16 | slice, extracted slice, 60 seeds | met |
| wake_up (wake.settle_ns) | <= 100 ns | 20.8 | 25.8 | 25.8 | wake | met |
| pd_current (pd.current_ua, 85 C) | <= 20 uA | 10.24 (9.91 + 0.33 encoder) | 8.84 (8.81 + 0.03) | 16.61 (14.42 + 2.19) | pd | met |
| pd_split_supply | <= 20 uA | | | 15.86 (14.08 + 1.78; VDDD 1.08 V) | pd | met |
| encoder_bench, encoder_reset | 0, 0 | 0 of 15044 vectors, 0 unknown bits in 16 samples | | | logic | met |
| encoder_route, setup, hold, period, derate | 0; >= 0; >= 0; <= 5 ns; >= 5 % | 0; 0.068 ns (slow, CLK high 55 %); 0.125 ns (fast); 4.0 ns; 5 % | | | flow | met |
| encoder_cells, encoder_power (own rows) | <= 600, <= 1 mW | 386, 0.56 mW | | | flow | met |
| preamp_gain, preamp_saturation | >= 3.5, >= 0 mV | 4.62, 129 | 4.73, 91 | 4.37, 174 | preamp | met |
| preamp_low_supply | >= 0 mV | | | -31.9 (1.08 V) | preamp | pending |
| preamp_rout (preamp.rout_over_ravg) | >= 10 | 5.51 | 7.20 | 4.68 | preamp | pending |
| ladder rows (step, monotonic, range, switches, path share, vcmo_hold) | see `signoff/cieflax.toml` | step 0.1102, range +3.52, 28160 um, 5.57 pF, VCMO 0.45 mV | 0.1101, +3.52, 5.07 pF, 0.68 mV | 0.1103, +3.53, 6.34 pF, 0.08 mV | ladder | met |
| ladder_tap_sigma (ladder_mismatch.tap32_error_mv) | <= 0.2 mV | 0.175 | 0.177 | 0.173 | ladder_mismatch, 30 seeds | met |
| array_ends | <= 0.1 LSB | 0.023 | 0.070 | 0.094 | array_ends | met |
| th rows | see `signoff/pending` | settle 1696 ps, drift 3.47 mV | settle 1950 ps, drift 7.11 mV | settle 1605 ps, drift 4.26 mV | th | settle and drift pending; HD3, Ron, stress and track charge met |
| latch rows | see `signoff/pending` | decision 291 ps, margin -59 ps, offset sigma 5.50 mV | 576 ps, -38 ps, 4.22 mV | 185 ps, -103 ps, 7.62 mV | latch and latch_offset (8 seeds) | pending but for kickback, settle and correctness |
| clock_track_delay | 300 to 600 ps | 527 | 915 | 354 | clkgen | pending |
| bias_recovery, vbn_time_constant | <= 20 ns, <= 5 ns | 17.6 ns, 4.40 ns | 31.7 ns, 4.62 ns | 22.3 ns, 4.41 ns | bias | recovery pending at slow and fast |

The power-down figures add the routed encoder's leakage at 85 C at each corner, which `make encoder-power`
writes to `rtl/encoder_power.toml` from the kit's cell netlists in ngspice (the kit's Liberty has no
85 C view); the `adc` bench draws the routed encoder's power at 200 MS/s from VDDD as a current, 1 ns
triangles after each falling edge, where its logic and Gray registers switch. Both figures are checked
against a fresh flow run by the row `encoder_power_record` (0.003 %).

At reltol 1e-4 in place of 1e-3 (`make converged` on 28a5cc6, outside CI, with the 1.0 mW encoder
estimate then in place, 24.7 s a cycle) the `adc` bench at tt gave the same 64 codes as the CI run of
that commit, SNDR 36.716 dB, power 10.928 mW against 10.933 mW; it was not run again with the routed
encoder's load, with which the CI run gives the same SNDR.

With the input common mode 10 mV above and below VCMO (`make vcmo`'s two runs at tt on fb717bf, an
earlier circuit with the array as its schematic; not run again), the trimmed offset stayed at -0.009 LSB
and the full-scale error was -0.076 and +0.064 LSB, against -0.076 LSB at VCMO.

![spectrum at tt](docs/spectrum_tt.png)

The spectrum is drawn by `cieflax/plot_spectrum.py` from the codes of the `adc` run at tt of the same CI
run (schematic, the array extracted); `make demo` draws it again.

## Model

`cieflax/model.py` is the converter's behavioural model, written as its equations. Each threshold is
the ladder tap (the strings' rppd segment mismatch, the trim path, the trim codes) plus the preamp
units' input-referred offsets through the averaging network, solved as the nodal network it is with
both end units and the links taken from the extraction, plus each latch's offset through the network's
gain, less the kick that decided neighbours leave on its node. The track-and-hold tracks with one time
constant over the measured track window and passes a cubic of the tracked value (gain, offset, HD3 and
hold drift together); the units' kick into the ladder moves every reference by a quadratic in the held
value's step (`docs/notes/model-reference-kick.md`). Clock jitter is 1 ps rms; the hold capacitors'
kT/C and the preamps' and latches' noise from `.noise` are added at each decision, as an estimate:
ngspice has no periodic noise analysis. Its parameters come from block simulations at the corner it runs
(`cieflax/blocks.py`, `cieflax/characterize.py`), through the sign-off's header and netlist: the
unit's transfer and its offset sensitivities to each device, the extracted array's network, the latch's
offset sensitivities (`docs/notes/model-latch-sensitivity.md`) and kick, and the track-and-hold driving
the array with the real ladder, bias and clock generator.

The `model` bench then draws 500 fixed-seed mismatch instances, trims each by the production procedure
(`cieflax/trim.py`) on a histogram at its own corner, and prints the SNDR's 5th percentile at 97 MHz on a
4096-sample coherent record, the same at 250 MS/s, and the 95th percentile of DNL and INL. Its block
parameters, from the CI run of 7096bea (model blocks on the schematic, the array's network from its
extraction):

| parameter | tt | slow | fast |
|---|---|---|---|
| unit offset sigma, input-referred | 3.07 mV | 3.10 mV | 3.06 mV |
| centre threshold sigma from the units, through the network (`model_averaging`) | 1.234 mV | 1.227 mV | 1.247 mV |
| latch offset sigma at its input; referred to the converter's input | 4.45; 0.99 mV | 4.40; 0.98 mV | 5.39; 1.25 mV |
| network gain at the centre node | 4.51 | 4.51 | 4.30 |
| averaging links, end links (kohm) | 3.54, 4.75 | 3.85, 5.17 | 3.22, 4.32 |
| noise at the input (estimate) | 119 uV | 102 uV | 138 uV |
| T/H time constant, track window (ps) | 156, 1984 | 182, 1609 | 145, 2150 |

The slow figures follow the track-and-hold block's fit: with 14 sine samples in that block (CI run of
9002f47) the 5th percentile at slow was 35.37 dB; with the 10 it now takes, 34.22 dB, its median 34.99 dB
against the transistors' 34.90 dB for the nominal converter at slow (fit residual 0.81 mV at slow, 0.31 at
tt); tt and fast moved by 0.06 dB or less.

The `adc` bench runs the model on its own 64-sample record at tt, without mismatch, from its blocks
run without their mismatch copies, and prints `adc.agree_db`: 5 of the 64 codes differ, and the model's
36.86 dB is 0.148 dB from the transistors' 36.72 dB, against 2 dB. On three mismatch samples of the converter's own netlist
(`make seeds`, 2026-12-22, on 9002f47: the `adc` bench at tt and the `model_seed` bench, which reads the
same samples' device parameters from the converter's netlist):

| sample | transistors | model | model - transistors |
|---|---|---|---|
| 1 | 35.72 dB | 35.59 dB | -0.13 dB |
| 2 | 35.45 dB | 36.24 dB | +0.79 dB |
| 3 | 35.82 dB | 36.34 dB | +0.52 dB |

None differs by more than 2 dB. The planted circuit fault `tests/faults/preamp_load_tenth.patch` (the unit's
load resistors written 7.6 um long in place of 76 um, a slipped decimal point) drops the unit's gain to
about 0.7 and raises the model's averaged sigma at tt to 2.02 mV, which the row `model_averaging` catches;
its DNL p95 under the fault was 5.40 LSB (scratch run of the `model` bench at tt on the patched copy,
2026-12-22).

## Layout

The preamp unit, the seven-unit slice and the 65-unit array are drawn by `layout/preamp_array.py` with
the kit's PCells (`layout/README.md`): units at a 17.0 um pitch in one row with a shorted dummy unit at
each end, the four input devices of a unit side by side between dummies with each output's pair on a
common centroid, the averaging links in their own row with dummy links at both ends, and tap rings on
VSSA and VDDP. `signoff run signoff/preamp_array.toml` (2026-12-21, on the drawing of this round) found
no DRC error and an LVS match on all three cells, extracted them (capacitance only) and caught the
planted layout fault; verdict `SIGNOFF PASS`. Areas: unit 2,644 um2, slice 23,792 um2, array
177,110 um2 (1139 x 155.5 um). Density and antenna rules were not run.

![the drawn slice](docs/preamp_slice7_layout.png)

## Running it

Two commands do everything on a machine of this kind (Debian with the IHP SG13G2 kit under `PDK_ROOT`,
ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, KLayout
and `signoff` installed). Each installs the Python packages it
imports (numpy, scipy, matplotlib, pytest) first:

```
make demo     # the converter at tt on a 96.875 MHz sine: prints SNDR, ENOB and power, writes docs/spectrum_tt.png
make check    # the tests, the pending list and the sign-off of every configuration (what .ci/run calls)
```

`make demo` runs the `adc` bench through `signoff sim` and draws the spectrum of its 64 codes.
`.ci/run` installs make, g++ and pip from Debian's packages, checks that the machine's own tools are
there, and runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the
specification at the tt, slow and fast corners, the drawn array's DRC, LVS and extraction, and the
planted faults. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which CI prints, with its best figure and
reason.

Other targets, none of them run by CI:

| target | what it does |
|---|---|
| `make trim` | the tester histogram at tt on transistors (`histogram` bench, eight runs side by side, about 714 converter cycles; the last one, 2026-12-21, took 24 minutes on 8 cores, and 44 more for one run that stalled and ran again at trtol 1, at the decks' earlier abstol) and the trim codes that `cieflax/trim.py` picks from it: writes `trim/histogram_tt.csv` and `trim/codes.toml` |
| `make steps` | the ladder's trim-step table `trim/steps_tt.csv` from the ladder bench at tt |
| `make layout` | the drawn unit, slice and array (`build/layout/*.gds`, never committed) and their LVS schematics |
| `make crossings` | each block's bench at the four crossings of `crossings/crossings.toml`, outputs in `build/crossings/`; `tools/crossings_table.py` writes the table that `docs/review.md` (Crossings) holds |
| `make vcmo` | the trim bench at tt with the input common mode 10 mV above and below VCMO |
| `make seeds` | the `adc` bench at tt with three fixed mismatch samples, and the `model_seed` bench on the same samples of the converter's own netlist (Model, above; about 40 minutes on 8 cores) |
| `make encoder-power` | the encoder through the stock OpenROAD flow, as the `flow` bench runs it, and its power and leakage into `rtl/encoder_power.toml` (about 3 CPU-minutes) |
| `make datasheet-plots` | the `model` and `wake` benches at tt and the datasheet's curves from them, and the drawn array's picture (`docs/*.png`) |
| `make converged` | the `adc` bench at tt at reltol 1e-4 (`converged/converged.toml`: the main configuration with its time-outs tripled) |

## Trim

The production trim is described in `docs/trim.md`. At tt the tester histogram of `make trim` (682
samples of a slow ramp at the mid codes in 8 runs side by side, 714 converter cycles, 2026-12-21, the
final circuit with the preamp array extracted; one of the eight runs stalled at trtol 7 and was run
again at trtol 1) gives an untrimmed offset of +0.996 LSB and a full-scale error of -0.182 LSB; the
procedure picks TRIM_T = 39 and TRIM_B = 22, which the step table predicts to leave -0.010 LSB and
-0.029 LSB. Its narrowest code got 9 hits. The offset comes with the extracted array: the previous
histogram, on the array's schematic with its wire loads and 15.5 um end links, gave -0.001 LSB and
+0.955 LSB and the codes 41 and 41; an earlier one with the array extracted (feac4bb) gave +1.05 LSB.
It was not traced to a net. The converter benches apply the codes at every corner;
the `trim` bench's figures with them are in the results table.

## Cost

Every converter bench runs the whole converter as transistors, the preamp array extracted, through
ngspice 45 with one thread, KLU and the trapezoidal method at reltol 1e-3 and trtol 7, a 200 ps print
step, saving only the 63 latch lines, the encoder clock, the supplies and their currents; the encoder
RTL then runs in Icarus on the words the latch lines held at each encoder clock edge
(`cieflax/replay.py`). A run that stalls with "timestep too small" is run again from the start at
trtol 1 and says so (`docs/notes/converter-step-control.md`); none did in the CI run below, and the
cycles of such a retry are not counted. Cost follows the number of simulated clock cycles, which
`cieflax/cost.py` counts from the benches' own constants and the rows' corners; `tests/test_cost.py`
fails above 500 cycles in one CI run or a run over 70.

| bench | cycles of each run at one corner | corner runs in one CI run | cycles in one CI run |
|---|---|---|---|
| `adc` | 68.0 (1 warm-up, 64 samples, 2 of latency) | 3 | 204.1 |
| `trim` | 50.0 (46 ramp samples over 14 transitions at each end) | 3 | 150.1 |
| `wake` | 27.0 + 9.0 (20 ns asleep and 100 ns awake; the reference) | 3 | 108.2 |
| `pd` | 2.4 (12 ns of the core in power-down with the clock running) | 7 (3 corners, the split supply, 3 reruns of the planted fault) | 16.8 |
| `untrim` | none: read from the committed tester histogram | 1 | 0 |
| `model` | none: block simulations (latch, track-and-hold with the array) and the behavioural model | 3, and 1 rerun of its planted fault | 0 |
| all | | | 479.3, against 500; longest run 68.0, against 70 |

The counts come from `python3 -m cieflax.cost`. Three clean-clone CI runs (`/usr/bin/time -v bash .ci/run`,
each alone on the machine, 2026-12-22 and 2026-12-23) simulated the same cycles with every figure the same,
but the machine ran every bench about 2.1 times slower in the second run (the `adc` run at tt alone in
`make demo`: 20.4 s a cycle; the flow bench 4.9 minutes against 2.6) and about 1.3 times slower in the
third:

| measured | 7096bea | 9a7daec (slower machine) | ae5a275 |
|---|---|---|---|
| CPU time of the whole CI run | 144.6 minutes (8613 s user, 60 s system) | 327.8 minutes (19546 s user, 119 s system) | 186.0 minutes (11075 s user, 83 s system) |
| wall time on 8 cores | 22.2 minutes | 51.0 minutes | 29.6 minutes |
| estimate for 2 cores (the CPU time over two cores), against 100 | about 72 minutes | about 164 minutes: over the bar, and over CI's 120 | about 93 minutes |
| converter benches, s a cycle | `adc` 9.0 to 10.2, `trim` 9.6 to 11.7, `wake` 9.5 to 17.5 (the never-sleeping reference the slowest); ngspice's own time 33.2, 27.0 and 21.1 minutes | `adc` 18.8 to 21.9, `trim` 20.3 to 24.0, `wake` 18.5 to 36.7 | `adc` 11.4 to 13.4, `trim` 12.6 to 15.2, `wake` 12.5 to 20.7 (the reference the slowest); ngspice's own time 42.9, 34.8 and 26.5 minutes |
| `model` blocks at each corner, side by side | latch and track-and-hold about 80 s each; about 3 minutes a corner with the 500 instances; the `adc` bench's agreement adds about 75 s of blocks at tt | latch 163 to 198 s, track-and-hold 190 to 217 s | latch 90 to 98 s, track-and-hold 105 to 124 s; about 4 minutes a corner |
| `flow`, wall | 2.6 minutes | 4.9 minutes | 3.2 minutes |
| block benches, wall of each run folder | `th` 5.2 minutes a corner, `bias` 2.2 to 3.4, `ladder` 1.6 to 2.4, `array_ends` 0.6 to 1.5, `latch` about 1 | not read | `th` 6.4 to 6.8 minutes a corner, `bias` 2.5 to 4.1, `ladder` 2.0 to 2.9, `array_ends` 0.8 to 1.9, `latch` 1.4 to 1.5 |

The cycle count is what the budget holds; the minutes follow the machine, and on a 2-core machine of the
second run's speed the CI would not fit.

Before the cycle budget a cycle cost about 40 s and a CI run about 490 CPU-minutes: ngspice cut trtol
to 1 for the encoder's co-simulation, which doubled the time points
(`docs/notes/converter-step-control.md`). The `slice`, `th`, `ladder` and `array_ends` benches have since
lost a finer sweep than their answers needed (`docs/notes/slice-bench-sweep.md`, `th-bench-cost.md`,
`ladder-bench-sweep.md`, `array-ends-bench-cost.md`), and `pd` its 20 ns deck with the encoder
co-simulated at trtol 1 (`docs/notes/pd-bench-cost.md`).
