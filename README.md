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
| `ladder` | `cir/ladder.sp` (generated) | two strings of 72 segments of about 126 ohm from VREFN, 64 trim taps of about 34 ohm, a binary tree of six PMOS switches in every path to VREFP, VCMO from the middle taps |
| `preamp` | `cir/preamp.sp` | two NMOS pairs with cross-joined drains, rppd loads with PMOS sources, cross-gated clamp, neutralization |
| `preamp_array` | `cir/preamp_array.sp` (generated) | 65 units, about 3.7 kohm averaging links, longer links at the ends |
| `latch` | `cir/latch.sp` | StrongARM, skewed inverters and an SR latch |
| `bias` | `cir/bias.sp` | Widlar core on IBIAS, 200 uA VBN and VBP drivers, power-down hold, VDDP header |
| `clkgen` | `cir/clkgen.sp` | PHI_TRK, CLKL and CLKD from CLK, all stopped in power-down |
| `cieflax_adc` | `cir/cieflax_adc.sp` (generated) | the top level with on-chip decoupling and the co-simulated encoder |
| encoder | `rtl/encoder.sv` | registered thermometer, 3-input majority bubble correction, one-hot, Gray ROM, binary register |

The generated netlists are written by `tools/netlists.py` (`make netlists`); edit the generator, not them.

## Pins

| pin | kind | value |
|---|---|---|
| VDDA/VSSA, VDDD/VSSD | supply | 1.08 to 1.32 V |
| VINP, VINN | analog in | 0.8 Vpp differential full scale about VCMO, from a 25 ohm source a side |
| VCMO | analog out | the ladder's common mode, 0.66 V at mid trim, for the driver's common-mode loop |
| VREFP, VREFN | analog in | 0.947 V and 0.435 V (decoupled on chip) |
| IBIAS | analog in | 5 uA pushed into the pin |
| CLK | digital in | 200 MS/s, 50 +-5 % duty |
| PD | digital in | 1 = power-down; the clock may keep running |
| TRIM_T<5:0>, TRIM_B<5:0> | digital in | static; code 32 is untrimmed; one code moves its end transition by 0.11 LSB |
| RST_N | digital in | encoder reset, active low |
| D<5:0> | digital out | offset binary, changes after CLK rising |

## Results

RESULTS_TABLE

## Running it

Two commands do everything on a machine of this kind (Debian with the IHP SG13G2 kit under `PDK_ROOT`,
ngspice 45, Icarus Verilog and `signoff` installed):

```
make demo     # the converter at tt on a 96.875 MHz sine: prints SNDR, ENOB and power, writes docs/spectrum_tt.png
make check    # the tests, the pending list and the sign-off of every configuration (what .ci/run calls)
```

`make demo` runs the `adc` bench through `signoff sim` (about 25 minutes on one core) and draws the
spectrum of its 64 codes. `.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest) and
then runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the
specification at the tt, slow and fast corners and runs the planted faults. Its last line is the verdict:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which CI prints, with its best figure and reason.

## Methods

Every converter bench runs the whole converter as transistors (about 2,400 MOS with OSDI PSP models and
about 1,400 rppd and cap_cmim instances) with the encoder RTL co-simulated by Icarus, through ngspice 45
with one thread, KLU and the trapezoidal method, saving only the output bits and the supply currents.

| measured | figure | run |
|---|---|---|
| cost of one clock cycle at tt, four runs side by side | about 15 s | a 25 ns transient of the converter with `rusage`, 2026-12-20 |
| cost of one clock cycle in the `adc` bench at tt, eight runs side by side | 23 s (74 cycles in 28.8 min) | `signoff sim signoff/cieflax.toml adc --corner tt`, 2026-12-20 |
| the same at slow and fast | 30.7 and 27.9 min a run | `signoff sim ... adc --corner slow` and `--corner fast` |
| CI's wall time on 8 cores | CI_WALL | `bash .ci/run` on a clean clone, 2026-12-20 |

The longest run is the vernier-ramp bench (`trim`, 86 samples and two cycles of latency): about 35 minutes
with eight runs side by side. CI aims at 30 minutes; it does not meet that aim with three corners of four
whole-converter benches on 8 cores, and the figure above is what it took.

The spectrum in `docs/spectrum_tt.png` is drawn by `cieflax/plot_spectrum.py` from the codes of the `adc`
bench at tt (`make demo` writes it again).

Every figure in this file states whether it comes from the schematic, from an extracted layout or from
the model. Nothing is drawn yet and the model is not built, so all figures are schematic.
